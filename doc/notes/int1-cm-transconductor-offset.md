# int1, int2: the CMFB transconductor's systematic offset

What failed: at ff_hot, stab1 and stab2 gave cm_settle_cycles = 999 (commit 3bd1582). Both common-mode
loops came back within about 5 cycles, then sat 8.5 mV (int1) and 7.4 mV (int2) above VDD/2 to the end
of the run; the limit is 5 mV.

Cause: the integrating CMFB holds the time average of m - VCM at the transconductor's input offset. A
scratch copy of the cm deck at ff_hot (code 4) averaged m - VCM over cycles 31 to 40 at 7.5 mV. A dc
sweep of the transconductor alone (xo1..xo5, m swept about VCM, the output held at a source) gave 9.5 mV
with the output at 0.58 V, and 4 to 11 mV over outputs from VCM - 0.1 V to VCM + 0.05 V: the output
(vcf, about VCM - 0.06 V at every corner in the cm deck) and the mirror's diode od (0.82 V at ff_hot,
0.64 V at tt, 0.51 V at ss_cold) sit apart, and the pair's drain-induced threshold shift (about 0.04 V/V
at l = 2 um) and the mirror's turn that difference into current. The same sweep gave +6, +1.2 and -1.6 mV
at ff_hot, tt and ss_cold with the output at VCM: the spread comes from od, which follows VDD minus a
PMOS threshold while vcf follows VDD/2.

Fix, without adding a device (each integrator keeps five): pair 1u/6u (drain sensitivity about 0.03 V/V),
mirror 2.4u/10u (its width sets od between the corners' vcf), tail 2u/2u (twice the old width, for the
longer pair: gm 8.9, 10.4 and 12.7 uS at ff_hot, tt and ss_cold, as before the fix). The same dc sweep, output at VCM - 0.05 V: +2.1 mV
(ff_hot), -0.9 mV (tt), -2.6 mV (ss_cold); 15 other sizings were swept and left. A 3u/2u tail with a
3.6u/10u mirror (gm 11 to 15 uS, offsets +1.8 to -2.3 mV) took ff_hot to cm_settle_cycles 8 (stab1),
but at tt overshot to -19 mV (int2) and gave int2 kc 0.51 with kq/kc 0.166, over the 0.16 rule, so the
tail stayed at the old current. A cascoded mirror and pair would remove the offset by construction but
cost four devices an integrator. To keep the count down the inverter's two NMOS starving
devices (xns 6u, xnf 2u, both on vbns since 3bd1582) are one 8u device, and inv has no cmn port.

Run after the fix: see the figures in int1-cm-integrating-paths.md.
