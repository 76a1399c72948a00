# int2: the quarter-size inverter and its common-mode loop

int2 now has its own inverter, inv2, a quarter of int1's by finger count: one 2 um NMOS finger and three
2 um PMOS fingers at int1's lengths, with ccn, ccp, crn and crp at a quarter (25, 75, 50 and 150 fF), so
the gate keeps the same share of its error a cycle. It runs from int1's replica voltages.

## The narrow fingers

At the replica's vbns a 2 um NMOS finger carries 0.82 uA/um against 1 uA/um in int1's 8 um finger, so
each inverter draws 1.63 uA at tt rather than 2 uA (scratch copy of the gain deck with 0 V sources in
the starving devices' sources). The NMOS input needs the same extra gate voltage, and the common-mode
loop supplies it: int2_gain holds vcf 21 mV below VCM at tt (19 to 23 mV over the corners), where the
old int2 sat within 0.1 mV. Nothing else in int2 moves with it, and the figures below are met with it.

## The common-mode loop rang with the caps scaled alone

What failed: with inv2 and the CMFB as it was (hold cap 0.2 pF, tail 2u/2u), a scratch copy of the cm
deck at tt (trim code 8) read int2_cm_stability at 13 cycles, against 9 before. The output common mode
went 146, 4, -81, -65, -2, +25 mV in the first six samples.

Cause: in phi2 vcf carries the hold cap and the inverters' refresh caps, 1.8 pF before and 0.6 pF with
inv2, while the transconductor stayed. The loop's gain a cycle tripled against the gates' refresh lag.

Fix: the hold cap is 50 fF, a quarter like the refresh caps, and the tail is 2u/5u (1.33 uA at tt
against 2.44 uA at 2u/2u). Other trials in the same deck, in cm_settle_cycles: tail 2u/8u 12, 2u/16u
15, hold cap kept at 0.2 pF with tail 2u/12u 16 or 2u/4u 11, the sense node's refresh caps doubled 16,
Ccm2 at 6 fF 11. Every one of them undershoots by 35 to 45 % of its first sample, as the old int2 did
(92 mV, then -37 mV). Ccm2 stays at 13 fF: its drain is set against Ci2, which is unchanged. The measured
kq rose from 0.064 to about 0.09, since inv2's smaller input caps no longer take part of the virtual
grounds' common-mode charge.

## int2_ac read the phi1 margin 360 degrees high

With inv2 the phi1 phase unwraps from +78 degrees at 10 Hz and passes 289 degrees at the crossover
(25 MHz), so the deck printed a margin of 467.9 degrees there; the bench's figure, the least of the four,
came from phi2 and was right. The deck now wraps each phase into -180 to 180 degrees: 107.9 degrees in
phi1 at tt, and the old int2 reads 135.3 and 125.0 degrees as before. Its dc paths for int1's sampling
caps named nets that the extracted int1 does not have; they now use the hierarchy separator that the
bench maps onto the extraction.

## Figures

`make bench BENCH=stab2 CORNER=C` on commit ac600ff (schematic of int2, int1 extracted, `--samples 0`).
Each run also runs the row at 1.14 V and 85 C at that corner; at ss_cold that is
int2_cm_stability_ss_hot.

| Corner | pm_deg | cm_settle_cycles | kc | kq | cm_leak_mv | inv2_gain_db | int2_current_ua | int2_vcf_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 100.6 | 10 | 0.47 | 0.099 | 0.71 | 57.2 | 4.59 | -21.1 |
| ss_cold | 116.6 | 9 | 0.48 | 0.088 | 1.54 | 59.7 | 3.92 | -21.5 |
| ff_hot | 96.7 | 9 | 0.65 | 0.086 | 1.80 | 56.2 | 5.47 | -19.4 |
| ss, 1.14 V, 85 C | 107.9 | 12 | 0.76 | 0.084 | 1.26 | 54.5 | 5.10 | -23.1 |

Before, on the parent commit at tt: 125.0 degrees, 9 cycles, 1.18 mV, 18.5 uA.

The planted fault that swaps the transconductor's inputs, applied by hand to a copy of commit ac600ff,
read cm_settle_cycles 999, pm_deg -999 and cm_leak_mv 600 at tt (`make bench BENCH=stab2 CORNER=tt`
there), so int2_cm_stability still catches it.

`signoff sim signoff/watdsm.toml dcmean --corner tt --samples 0 --at dc_fs=0.0` on commit ac600ff
(schematic, int1 extracted): err_fs 0, agree_fs 0, p_uw 89.66 against 106.5 before, 541 CPU-s, no retry.
