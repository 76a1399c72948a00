# int2: common mode slow at ss, 85 C, from the sampling caps' floating common mode

What failed: at the crossing ss_hot_lv (ss, 1.14 V, 85 C, passives wcs) stab2 read int2_cm_stability
at 51 cycles against the specification's 24, with kq 0.038 where Ccm2 was sized for 0.08 and the
output common mode settling toward -4.4 mV from VDD/2 (int2-cm-hot-low-supply.md).

## Cause

Two faults, found on a scratch copy of the cm deck from the stab2 run folder (commit 468bd27,
schematic), with 0 V sources between int2's virtual grounds and Ccm2's, Cs2's and Ci2's switches or
plates, the reset switch and the inverters, and the virtual grounds, Ccm2, Cs2's plates, vcf and the
sense node written out every cycle.

The sampling caps' common mode had no reference. Cs2's bottom plates were shorted to each other in
phi1 and its top plates to each other in phi2, so in each phase one side of the pair floats and the
common-mode voltage across Cs2 carries over from cycle to cycle. Only the plates' parasitic
capacitance pulls it back, by 5 to 12 % a cycle here. A run starts it wherever the operating point left
these floating nodes, which differs with temperature: the top plates sat 359 mV above VCM in phi2 at
85 C, and 285 mV below it in the same deck at 27 C. As it bleeds away it moves charge onto the virtual
grounds, with the sign of that start. Summed over both sides, Ccm2 put 2.8 to 4.7 fC a cycle onto the
virtual grounds over cycles 8 to 20 at 85 C while the Cs2 network took 0.9 to 1.7 fC a cycle back, so
Ci2 saw about half of Ccm2's drain: the measured kq of 0.038. At 27 C the same network added 5.7 to
1 fC a cycle in Ccm2's direction over cycles 6 to 13, which is why ss at 27 C looked fine (10 cycles,
kq 0.086 in this deck). The other paths onto the virtual grounds were small: the reset switches under
0.04 fC a cycle after reset, the inverters' input networks up to 0.46 fC a cycle. Widening Ccm2's
switches to 1u/2u (44 cycles, kq 0.043, an earlier run) or doubling Ccm2 (40 cycles, kq 0.060) leaves
the cause in place; putting Cs2's bottom plates on VCM in phi2 instead of on the virtual grounds, as a
diagnosis only, gave 38 cycles and kq 0.063.

The CMFB transconductor had a systematic offset of 3 to 4 mV at ss. A dc sweep of xo1 to xo5 alone
(a scratch deck with the bias block at trim code 12 at every corner, m swept about VCM, the output
held at VCM by a source) gave the input offset -2.15 mV (tt), -3.68 mV (ss_cold), +0.68 mV (ff_hot)
and -4.17 mV (ss_hot_lv). The mirror's diode od sits at VDD less a PMOS threshold (0.41 to 0.69 V
over corners), vcf at VDD/2, and the pair's drain conductance
(about 0.14 uS at 1.1 uA, l = 6 um) turns that difference into current: the offset moved 25 mV for
each volt on vcf. In the cm deck at ss_hot_lv the sense node averaged 4.35 mV below VCM at cycle 90,
and the output common mode sat at -4.4 mV at the sampling instant, leaving 0.6 mV of the 5 mV band
for the slow tail.

## Fix (circuits/int2.sp)

- In phi1 each bottom plate of Cs2 goes to VCM (xs3, xs7) instead of to the other. The top plates are
  still shorted in phi2, so x1's common mode moves no charge and the differential charge is the same
  as before; the common mode across Cs2 is now set every cycle, so it carries nothing from one cycle
  to the next. The top plates' parasitic in series with Cs2 (about 10 fF a side) now drains the
  virtual grounds' common-mode error each cycle, as Ccm2 does. VCM sees only that drain: in the cm deck
  at ss_hot_lv (Ccm2 still 20 fF) its distance from VDD/2 moved by at most 0.7 mV (cycle 6) and by
  about 0.1 mV from cycle 20 on.
- Ccm2 is 13 fF (2.9 um square) instead of 20 fF, so that with the new drain the loop keeps about
  the planned share. At 20 fF the same change rang at ff_hot (undershoot to -40 mV, 14 cycles).
- The transconductor's pair has cascodes (xo6, xo7, 20u/0.5u, gates on VCM), so both pair halves see
  the same drain voltage. The same dc sweep gives -0.32 mV (tt), -0.51 mV (ss_cold), +0.07 mV
  (ff_hot) and -0.92 mV (ss_hot_lv), about 4 mV for each volt on vcf. The cascode sources sit 0.12 to
  0.30 V below VCM, which leaves the pair 0.19 V or more.
- The planted fault tests/faults/int2_cmfb_swapped.patch now swaps the inputs of the renamed lines
  (`xo1 drain1 m os ...`, `xo2 drain2 vcm os ...`); `patch -p1 --dry-run` applies it cleanly, and with
  it applied to commit 066d7d8 stab2 at tt read cm_settle_cycles 999 and pm_deg -999.

## Figures

All schematic, with `--samples 0`. Before: commit 468bd27. After: commit 066d7d8.
`signoff sim signoff/watdsm.toml stab2 --corner C --samples 0` for tt, ss_cold and ff_hot, and
`signoff sim crossings/crossings.toml stab2 --corner ss_hot_lv --samples 0` for the crossing:

| Corner | | cm_settle_cycles | kc | kq | cm_leak_mv | pm_deg |
|---|---|---|---|---|---|---|
| tt | before | 9 | 0.853 | 0.074 | 2.83 | 124.2 |
| tt | after | 9 | 0.566 | 0.064 | 1.41 | 125.0 |
| ss_cold | before | 13 | -0.208 | 0.083 | 3.90 | 121.3 |
| ss_cold | after | 8 | 0.507 | 0.070 | 1.57 | 121.3 |
| ff_hot | before | 9 | 0.503 | 0.046 | 2.65 | 110.9 |
| ff_hot | after | 10 | 0.452 | 0.065 | 1.98 | 111.7 |
| ss_hot_lv | before | 51 | 0.430 | 0.038 | 7.14 | 128.7 |
| ss_hot_lv | after | 12 | 0.431 | 0.072 | 2.80 | 127.3 |

The kc figures before the fix include the Cs2 network's own charge in the first two cycles, which is
why they spread from -0.21 to 0.85. The same runs' int1 figures (the cm deck prints both) moved by at most
0.01 in kc; int1's cm_settle_cycles stayed at 17, 25 and 14 at tt, ss_cold and ff_hot, and went from
53 to 49 at ss_hot_lv.

Commit a6eee05 (Ccm2 still 20 fF) gave 9, 8, 14 and 12 cycles at tt, ss_cold, ff_hot and ss_hot_lv.

The other crossings after the fix, `signoff sim crossings/crossings.toml stab2 --corner C --samples 0`
on commit 066d7d8 (cm_settle_cycles, kc, kq, cm_leak_mv, pm_deg): ss_cold_hv 8, 0.827, 0.072, 1.34,
127.7; ff_hot_lv 10, 0.430, 0.068, 1.01, 116.4; ff_cold_hv 10, 0.857, 0.066, 1.16, 114.8;
ss_cold_fast_passives 7, 0.499, 0.077, 1.38, 126.4; ff_hot_slow_passives 12, 0.354, 0.073, 1.58,
109.9. Before, on commit 468bd27, ff_hot_slow_passives read 10, 0.387, 0.047, 2.82, 109.2; the other
four were not rerun there.

`signoff sim signoff/watdsm.toml settle --corner ss_cold --samples 0` (int2 is its load) read
t_settle_ns 242.07 before (468bd27) and 242.06 after (066d7d8), both over the row's 90 ns: the miss
is there without this change.

`signoff sim signoff/watdsm.toml dcmean --corner tt --samples 0 --at dc_fs=0.5` read err_fs 0.00048
and p_uw 105.7 before (468bd27) and err_fs 0.00048 and p_uw 105.6 after (066d7d8). After the fix the
first transient stopped at 14.18 us ('timestep too small', 5e-21 s, cause unrecorded) and completed
on the bench's xtrtol retry; before it completed on the first try. The other inputs and corners of
dcmean were not run.
