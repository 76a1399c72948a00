# Bias and VCM: start-up figures after the integrating CMFB

The startup bench runs bias, VCM and one int1 twice: copy a from a supply ramp with EN high, copy b
with the supply up and EN rising at 1 us. In the first transient both int1 copies sit in reset with
phi1 high, so each inverter's input and output are tied to vcf, and vcf to VCM, by the reset switches.
The figures other than t_start_us are printed for reading and gate nothing:

| figure | what it is |
|---|---|
| vcm_err_mv | VCM in copy b minus VDD/2, 8 to 10 us, int1 in reset |
| ioff_na | current of the bias and VCM supplies with EN low (copy b, 0.5 to 0.9 us); int1's own supply is not in it |
| vcm_off (a measure) | the highest VCM with EN low; the divider is open at both ends, so VCM floats and takes the leakage balance of its two switches |

## What moved, and why

With int1's inverter starve made one 8u device (the common-mode loop no longer drives a quarter of
it), the bias replica still had a 6u + 2u split. The replica set vgnr so that the inverter's NMOS half
carried 8.55 uA against 8.035 uA in the PMOS half (operating point at tt, code 8). In reset the
difference of both inverters, about 1 uA, flowed through vcf into VCM, whose divider is a 15 kOhm
source: vcm_err_mv read -15.7 at tt and -18.5 at ff_hot (signoff sim startup, work tree before the
fix). With the replica starve as one 8u device (bias.sp) the halves carry 8.035 and 8.053 uA, and a
scratch run of the startup deck at tt read -1.10 mV.

The load estimates for the rest of the modulator on the bias lines still described an older design
(3/8-size int2 inverters with 15 fF and 45 fF refresh caps). int2 now has two inverters like int1's,
whose refresh and coupling caps (200 + 100 fF and 600 + 300 fF each) hang on vgnr and vgpr in reset,
and a CMFB tail on vbns. The bench now loads the lines with those (600 fF on vgnr, 1.8 pF on vgpr).

ioff_na and vcm_off did not move with the integrator change. Runs of the same deck on the circuits
before it (commit 10eb3d3) and after it (3bd1582) gave:

| corner | ioff_na before | after | vcm_off (V) before | after | vcm_err_mv before | after |
|---|---|---|---|---|---|---|
| ss_cold | 0.065 | 0.068 | 0.527 | 0.537 | -1.70 | -2.40 |
| ff_hot | 174.0 | 173.1 | 0.191 | 0.230 | -1.52 | -0.80 |

At ff_hot (85 C, 1.32 V) ioff_na is leakage: 139 nA from the bias supply (its mirror arrays) and
34 nA through the off PMOS switch of the VCM divider. Readings of -10.5 mV (tt) and -60.7 mV (ff_hot)
for vcm_err_mv were not reproduced on the circuits of 3bd1582 (1 ns maximum step at three corners,
20 ns at ff_hot). Any int1 that draws a net current from VCM in reset gives such figures, at about
15 mV a microampere.

## Still open

- At ss_cold VCM reads about -4 mV in reset. The inverters' imbalance (42 nA each) and the CMFB
  transconductor's output (about 40 nA, xo1 against xo5) flow through the weak vcf preset switch,
  which holds vcf 29 mV below VCM (operating point at ss_cold, code 8). The CMFB therefore leaves
  reset with vcf that far from its preset. int2 adds its own share in the whole modulator, which
  this bench does not hold.
- The CMFB tail in int1 and int2 carries more than its design comment said: 1.22 uA at tt with the
  1u/2u tail of 3bd1582, and 2.4 to 3.6 uA with the 2u/2u and 3u/2u tails of later versions (operating points at
  27 C and 1.2 V, and at ss_cold). It is in int1's supply and in the power row.

## CPU

The first transient now ends at 10 us instead of 14 us, with the final values taken from 8 to 10 us.
At tt t_start_us read 1.6800 against 1.6804, vcm_settle_us 3.1719 against 3.1754 and vcm_err_mv
-1.125 against -1.099 (scratch runs, same deck otherwise). At ff_hot the two agreed to the fourth
digit (t_start_us 2.93099 against 2.93100), in 67 s of CPU against 80 s.

After these changes `signoff sim startup` gave:

| corner | t_start_us | vcm_settle_us | vcm_err_mv | ioff_na | vcm_off (V) | ripple_mv | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 1.622 | 3.173 | -1.01 | 3.66 | 0.060 | 3.01 | 64 |
| ss_cold | 2.090 | 3.998 | -4.08 | 0.068 | 0.532 | 11.8 | 65 |
| ff_hot | 2.931 | 3.937 | -2.36 | 174.5 | 0.178 | 1.36 | 68 |

ripple_mv (the largest peak-to-peak ripple on a bias line with copy b clocked) is vgpr's. At ss_cold it
was 0.77 mV with the circuits of 10eb3d3 and 11.8 mV with those of 3bd1582: the 600 fF PMOS refresh
caps go onto vgpr each phi2, against its 1 pF decoupling. No limit holds it, and nothing was changed
for it.
