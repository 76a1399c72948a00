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
| output switch | tgate 1u/2u, open in reset | keeps the preset inverters' current off the buffer (*VCM: the buffer's Miller capacitor wound up in reset*) |
| feedback switches | two tgates 0.5u/1u | the loop closes on VCM when running and on the buffer's own output in reset |
| power-down | PMOS switch in the reference, NMOS on its diode, PMOS from the first stage's output to VDD | en low stops every branch and cuts the output device off |

The reference runs from a resistor to VDD, so its current follows the supply, the resistor corner and
the temperature: 0.27 uA at ss_cold and 0.80 uA at ff_hot (operating points). The unity gain follows
it, and the phase margin does not, since every pole is set by a current taken from the same reference.

## DC error

Operating points of the vcm block alone, with en high and rst low, with a current drawn from VCM.
These are hand runs of the schematic at each corner's process, resistor and capacitor libraries,
supply and temperature. The divider's own tap accounts for -0.10 mV at tt and ss_cold and -0.01 mV at
ff_hot (the rhigh segments' voltage dependence).

| Load drawn from VCM | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | -0.15 mV | -0.15 mV | -0.11 mV |
| 100 nA | -0.46 mV | -0.43 mV | -0.38 mV |
| -100 nA (into VCM) | +0.17 mV | +0.17 mV | +0.17 mV |

Mismatch is not in these figures.
