# VCM: the buffered main reference

The main VCM used to be a 10 uA rppd divider whose 30 kOhm source let the integrators' DC draw on VCM
(switch injection, and the common-mode bench's 10 nA from each of int1's virtual grounds, carried back
by Ccm) move VCM and with it the output common mode. It is now a divider that carries no load and a
two-stage buffer with Miller compensation. Its DC output resistance is about 3 kOhm, and the main VCM
takes about 2.3 uA at tt instead of 10 uA. The ports, the reset boost, vcms and its tie are unchanged
(*VCM: the summer's resets on a node of their own*).

## Circuit

| Part | Size | Reason |
|---|---|---|
| divider | 4 x rhigh 0.5 x 202.8 um, 2 x 1.2 MOhm, 0.46 uA at tt | nothing but the buffer's gate on the tap, so its 600 kOhm source costs no DC error |
| reference | 3 x rhigh 0.5 x 202.8 um from VDD into an NMOS diode, 0.45 uA at tt | every branch is a multiple of it, so the loop's poles move together over the corners |
| current sources | NMOS 4/1 um over 1/4 um, split in length; tail 1 x, sink 2 x | one long device gains 9 % of current from 0.3 V to 0.6 V of drain voltage, the split one 1 % |
| input pair | NMOS 4/2 um | at ss_cold the tail keeps 0.28 V under a VCM of 0.57 V; a PMOS tail would keep about 0.1 V |
| first-stage load | PMOS 4/1 um over 1/4 um, split in length | ratioed to the output device with the same units, so there is no systematic offset |
| output device | 4 x the load half, 0.92 uA at tt | drives VCM's 3.2 pF |
| Miller RC | cap_cmim 36.5 x 36.5 um (2 pF) in series with rppd 0.5 x 290 um (150 kOhm) | unity gain under half the output pole, and a left-half-plane zero near it |
| output switch | tgate 1u/2u, closed only with en high and rst low | keeps the preset inverters' current off the buffer (*VCM: the buffer's Miller capacitor wound up in reset*) |
| feedback switches | two tgates 0.5u/1u | the loop closes on VCM when running and on the buffer's own output otherwise |
| power-down | PMOS switch in the reference, NMOS on its diode, PMOS pull-ups on the first stage's output and the buffer's output | en low stops every branch, cuts the output device off, and leaves the Miller capacitor near its operating voltage |

The reference runs from a resistor to VDD, so its current follows the supply, the resistor corner and
the temperature: 0.27 uA at ss_cold and 0.80 uA at ff_hot (operating points). The unity gain follows
it, and the phase margin does not, since every pole is set by a current taken from the same reference.

## DC error

Operating points of the vcm block alone, with en high and rst low, with a current drawn from VCM.
These are hand runs of the schematic (commit bb847d5) at each corner's process, resistor and capacitor
libraries, supply and temperature. The divider's own tap accounts for -0.10 mV at tt and ss_cold and -0.01 mV at
ff_hot (the rhigh segments' voltage dependence).

| Load drawn from VCM | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | -0.15 mV | -0.15 mV | -0.11 mV |
| 100 nA | -0.46 mV | -0.43 mV | -0.38 mV |
| -100 nA (into VCM) | +0.17 mV | +0.17 mV | +0.18 mV |

Mismatch is not in these figures.

## Loop and start-up

From `signoff sim signoff/watdsm.toml startup --corner C --samples 0` on commit 6c5369f (schematic of
bias, vcm, summer and comparator, extracted int1). The loop figures come from a copy of the buffer in
the same deck with its loop broken at the inverting input, driving the output switch, 3 pF of
cap_cmim and 0.2 pF of estimated wiring. vcm_loop_db is the loop gain at 100 Hz. ivcm_main_ua is the
main VCM's divider and the buffer's three branches. vcm_err_mv is VCM in reset, where the boost alone
now holds it. vcm_run_err_mv is VCM while clocked, 2.7 to 3.5 us after the reset is released.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vcm_pm_deg | 60.9 | 53.4 | 64.1 |
| vcm_ugf_mhz | 0.383 | 0.255 | 0.599 |
| vcm_loop_db | 69.8 | 69.1 | 69.9 |
| t_start_us | 2.23 | 3.29 | 2.80 |
| vcm_settle_us | 3.27 | 4.69 | 3.47 |
| ivcm_main_ua | 2.28 | 1.39 | 3.99 |
| ivcm_buffer_ua | 1.82 | 1.09 | 3.23 |
| ioff_na | 3.63 | 0.22 | 178.0 |
| vcm_err_mv, reset | -1.15 | -4.65 | -2.46 |
| vcm_run_err_mv | -0.14 | -2.08 | -0.10 |
| vcm_ripple_mv | 0.45 | 0.64 | 0.43 |
| CPU s | 251 | 286 | 273 |

t_start_us rose from 2.51 us to 3.29 us at ss_cold and vcm_settle_us from 3.83 us to 4.69 us, since
VCM in reset now has the boost's 15 kOhm source alone instead of 10 kOhm. ioff_na at ff_hot is the bias
block's leakage as before.

## Common-mode rows

| Run | Commit | int1 cm_settle_cycles | int1 cm_leak_mv | int2 cm_settle_cycles | int2 cm_leak_mv | CPU s |
|---|---|---|---|---|---|---|
| stab1 ss_cold | 6c5369f | 9 | 1.89 | | | 129 |
| stab1 tt | bb847d5 | 13 | 1.04 | | | 142 |
| stab2 ss_cold | 6c5369f | | | 9 | 1.09 | 365 |
| stab2 ss, 1.14 V, 85 C | 6c5369f | | | 9 | 0.60 | in the above |

These are `signoff sim signoff/watdsm.toml stab1 (stab2) --corner C --samples 0` on the schematic;
bb847d5 differs from 6c5369f only in comments. With the 10 uA divider stab1 at ss_cold read 15 cycles
and 4.01 mV.

## Whole modulator

`signoff sim signoff/watdsm.toml dcmean --corner tt --samples 0` on commit 6c5369f (extracted int1,
the other blocks on their schematics):

| dc_fs | err_fs | p_uw | CPU s |
|---|---|---|---|
| -0.5 | 0.00048 | 65.25 | 734 |
| 0.0 | 0 | 65.66 | 731 |
| 0.5 | 0 | 65.25 | 740 |

The macro's power at tt fell from about 75 uW to 65.7 uW, under the project's 70 uW.

## Open

- Mismatch. With the kit's mismatch models at tt (hand operating points, seeds 1 to 12, commit
  bb847d5) the buffer's offset from its tap spread from -3.6 mV to +4.2 mV, a standard deviation of
  2.3 mV. The figures above are all without mismatch. The divider it replaced had no such term. The
  pair (4/2 um) and the load halves set most of it, and holding it under 1 mV would take about five
  times their area, or a trim. stab1 and dcmean have not been run with mismatch samples.
- At ss_cold VCM read 2.1 mV low while clocked in the start-up bench, 2.7 to 3.5 us after the
  reset, against -0.15 mV in the operating point. Whether that is a load of copy b or the tail of the
  buffer's recovery from the release was not traced.
- In reset the boost alone holds VCM, with a 15 kOhm source instead of 10 kOhm, which cost 0.8 us of
  t_start_us at ss_cold (3.29 us against the 5 us limit).
- The reference current follows the supply and rhigh's corner and temperature, 0.27 to 0.80 uA. A
  constant-gm reference would hold the unity gain and the current but needs a start-up circuit.
- int1_noise, gain, settle, trim and the model were not rerun with the buffer. vcm's noise now comes
  from a 600 kOhm rhigh source within the loop's bandwidth, and it is common to both sides.
