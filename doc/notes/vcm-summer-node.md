# VCM: the summer's resets on a node of their own

The main divider used to draw 20 uA because the summer's resets dumped the comparator's kickback into
VCM. The summer's top- and bottom-plate resets now go to vcms, a second output of the vcm block. The
main divider runs at 10 uA, and a boost of 20 uA holds VCM only while the integrators are in reset.
The 10 uA divider has since given way to a buffer of about 2.3 uA (*VCM: the buffered main reference*);
the boost, vcms and the tie are as described here.

| Port | Use |
|---|---|
| en | both dividers on |
| rst | the integrators' reset (int_rst), which turns the boost on and ties vcms to VCM |
| out | VCM for the integrator reset, the common-mode loops' references, Ccm and int2's sampling caps |
| outs | vcms for the summer's resets, and through them the comparator's input common mode |

| Part | Size | Reason |
|---|---|---|
| main divider | 4 x rppd 0.5 x 58.1 um, 2 x 60 kOhm, 10 uA | a 30 kOhm source keeps the common-mode rows' margin at ss_cold |
| reset boost | 2 x rppd 0.5 x 58 um, 2 x 30 kOhm, 20 uA in reset only | the preset inverters put their current difference into VCM, 0.3 uA at ss_cold in steady state and far more while the bias starts |
| vcms divider | 4 x rhigh 0.5 x 101.4 um, 2 x 600 kOhm, 0.9 uA | the kickback, about 0.1 uA, moves only the comparator's input common mode |
| tie | tgate 1u/2u, on in reset | vcms settles with VCM at start-up |
| decoupling | 2 x cap_cmim 44.7 x 44.7 um, 3 pF each | VCM ripple 0.35 mV, vcms 6.8 mV within a cycle at tt |

## Why the main divider stays at 10 uA

The aim was 2 to 4 uA for both dividers. The common-mode rows hold the integrators' output common mode
to VDD/2, and the common-mode bench draws 10 nA from each of int1's virtual grounds. Ccm carries that
charge back from VCM, so VCM drops by the load times the divider's source resistance, and the output
common mode drops with it. At ss_cold the first integrator's output already sits 3.4 mV below VDD/2
from cycle 24 on with the old 15 kOhm source, against 5 mV for int1_cm_stability.

| Main divider | Source | int1 cm_settle_cycles | int1 cm_leak_mv |
|---|---|---|---|
| 20 uA (before) | 15 kOhm | 8 | 3.43 |
| 10 uA | 30 kOhm | 15 | 4.01 |
| 7.5 uA | 40 kOhm | 17 | 4.58 |
| 5 uA | 60 kOhm | 33 (row missed) | 5.70 |

These are stab1 at ss_cold on the schematic (`signoff sim signoff/watdsm.toml stab1 --corner ss_cold
--samples 0`). 7.5 uA leaves 0.4 mV before the output crosses 5 mV after cycle 24, so 10 uA was kept.
A buffer with gain would hold VCM with less current, at the cost of an offset and a loop to keep stable.

rhigh suits vcms and not VCM. Its sheet resistance spans 1020 to 1700 Ohm over the resistor corners
and its temperature coefficient is -2300 ppm/K, so the vcms divider's source resistance rises by about
45 % at ss_cold. That only moves the comparator's common mode. Its 1/f noise is ten times rppd's, and
common to both comparator inputs. The kickback holds vcms 30 mV below VDD/2 at tt.

## Figures on the 10 uA design

From `make bench BENCH=startup CORNER=...` (schematic of bias, vcm, summer and comparator, extracted
int1), commits 1bd3b6f (tt) and 9fe10e4, which differ only in comments. The currents are each divider's,
taken through its bottom switch, and the block's total while the clock runs. The ripple is the largest
peak-to-peak within one clock cycle over the last four cycles of the clocked run, 2.7 to 3.5 us after
the reset is released.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_start_us | 1.58 | 2.51 | 2.94 |
| vcm_settle_us | 2.71 | 3.83 | 3.60 |
| vcms_settle_us | 2.72 | 3.84 | 3.60 |
| ivcm_main_ua | 10.02 | 8.70 | 12.09 |
| ivcms_ua | 0.91 | 0.59 | 1.52 |
| ivcm_ua, running | 10.99 | 9.37 | 13.75 |
| vcm_ripple_mv | 0.35 | 0.28 | 0.44 |
| vcms_ripple_mv | 6.84 | 4.26 | 11.01 |
| vcms_err_mv, running | -30.4 | -28.9 | -30.1 |

dcmean at 0 FS on commit 1bd3b6f gave err_fs 0 at tt, 0.00048 at ss_cold and 0 at ff_hot, and a power
of 95.4 uW at tt against 106.5 uW before.

## Start-up bench with the summer on copy b

The startup bench carries the summer and the comparator on copy b, so that vcms sees the kickback
while the clock runs. The first run then failed at tt with no operating point ('Transient op failed,
timestep too small'), since the summer's top plates float in phi1. `.option rshunt=1e12` fixed it,
as on the other switched-capacitor benches. The two parts add about 47 s to the bench's first run at
tt (116 s against 69 s).

## Whole-modulator run on the 5 uA design

The first dcmean run at tt and 0 FS, on the 5 uA main divider (commit c9c1d4b), stopped twice on
'timestep too small' (at 0.91 us and 6.37 us, after clock edges, as in the known stops of the whole
modulator). Its third try, at reltol 1e-4, had taken 19.5 CPU-minutes when it was stopped, since the
5 uA design had already missed int1_cm_stability. The run on the 10 uA design (commit 1bd3b6f)
finished on its first try in 568 CPU-s.
