# int1, int2: the common-mode charge bridge replaced by two integrating paths

The charge bridge (int1-cm-charge-trapped.md) took common-mode charge off Ci in proportion to the
charge itself, and a proportional SC loop onto the quarter of the NMOS starving devices (cmn) moved
the trip point. Each integrator spent 25 transmission gates (50 MOS) and four 0.3 pF (int1) caps on
it. The plan replaces it with two integrating paths (architecture, Common mode; R13, R15, R16):

- Ccm drains the virtual ground: 60 fF (int1) and 20 fF (int2) a side, charged to VCM in phi1, on the
  virtual ground in phi2, kq = Ccm/Ci of the virtual ground's common-mode error goes onto Ci a cycle.
  Nothing else sets the common-mode charge on Ci (R13).
- The CMFB integrates: a node m follows the output common mode through two 20 fF sense caps (two 10 fF
  refresh caps, emptied in phi1 and put across the sense caps in phi2, hold m's dc at the output common
  mode; one network for both sides), and a five-transistor transconductor (m against VCM, a tail from
  vbns: 1u/2u at first, 2u/2u since int1-cm-transconductor-offset.md) integrates the error on
  a hold cap. So the output common mode goes to VDD/2 exactly and the trip point takes whatever shift the virtual grounds need (R16: a proportional loop leaves
  (e0 + q/Ccm)/G on the output).

## Where the CMFB acts: the floating batteries' reference, not the starving device

First try, as the plan says, with the hold cap on cmn (the xnf quarter of the NMOS starve): after 100 mV
of common-mode charge on Ci1 the transconductor drove cmn from 0.35 V to 1.18 V (the rail) and the
virtual grounds moved 8.5 mV; the output common mode stayed 93 mV high for 40 cycles (scratch run of the
cm deck at tt, trim code 8). A starving device only sets how far vrn sits above ground; once vrn is near
0 V the input device alone sets the current, so the trip point has about 10 mV of range that way, and
100 mV of trip shift by current would take the current to about 5 %. The plan's two-state model assumes
the trip point can move as far as the charge needs.

So the hold node vcf is the reference of the floating batteries instead: the inverters' refresh caps are
charged in phi2 to vgnr - vcf and vgpr - vcf (the inverter's vcm port is wired to vcf in int1 and int2;
inv.sp's ports are unchanged), so each trip point follows vcf with the full range. The starving gate cmn
sat on vbns; since int1-cm-transconductor-offset.md the two starving devices are one and inv has no cmn
port. The refresh then lags: a gate kept 0.87 of its error a cycle with the 15 fF / 45 fF refresh
caps, which leaves a loop that needs 30 to 60 cycles (two-state model plus the lag). The refresh caps are
now 200 fF and 600 fF (0.37 of the error kept a cycle); with 100 fF / 300 fF (0.54 kept) int1 came back
in 5 cycles but sat at +4.7 mV for 15 cycles while the trip point followed Ccm's drain. vcf is preset to
VCM during rst (the plan said from vbns: that was for the starving gate).

Device count of the common-mode part: 10 transmission gates and 5 MOS an integrator (was 25 gates).

## Bench

benches/cm.sp, one 20.6 us run (100 cycles after reset) for both integrators, with an ideal two-phase
clock and ideal DAC drive (clkgen and the comparator are not needed to judge the common-mode loops, and
their sub-ns edges doubled the CPU time): a constant current drawn from each virtual ground for the whole
run (10 nA int1, 1 nA int2), and in phi1 of the first cycle after reset a 10 ns charge draw of 0.24 pC
(int1) and 25 fC (int2) a side from the virtual grounds, which lands on Ci (100 mV of output common mode).
The settling count therefore includes the leak. kc = 1 - sqrt(e2/e0) over the first two samples after the
kick; kq is measured: least squares of the cycle-to-cycle change of the common mode across Ci against the
virtual grounds' common mode from VCM, cycles 6 to 60 (nominal Ccm/Ci: 0.025 and 0.08). The decision
sequence +1, -1, -1, +1 keeps both integrators from ramping (an alternating one ramped int2 to the rail).

## Figures

Commit 3bd1582 (trim codes 8 at tt, 12 at ss_cold, 4 at ff_hot):

| run | pm_deg | cm_settle_cycles | kc | kq | kq/kc | cm_leak_mv | CPU s |
|---|---|---|---|---|---|---|---|
| stab1 tt | 100.3 | 6 | 0.60 | 0.0195 | 0.033 | 2.31 | 105 |
| stab2 tt | 136.7 | 8 | 0.85 | 0.0998 | 0.118 | 1.69 | 106 |
| stab1 ss_cold | 113.7 | 5 | 0.67 | 0.0210 | 0.031 | 1.15 | 113 |
| stab2 ss_cold | no value: int2_ac found no 0 dB crossing in phi1 | | | | | | 13 |
| stab1 ff_hot | 98.2 | 999 | 0.46 | 0.0186 | 0.040 | 8.52 | 98 |
| stab2 ff_hot | 118.8 | 999 | 0.54 | 0.0564 | 0.104 | 7.41 | 100 |

Commit 1dc77e1 with the changes described here and in int1-cm-transconductor-offset.md and
int2-ac-feedthrough-plateau.md (transconductor resized, one starving device, margin at the active
crossover, cm deck at a 4 ns maximum step), each run once with `signoff sim ... --samples 0`, two at a
time (CPU s is the whole command, trim search included):

| run | pm_deg | cm_settle_cycles | kc | kq | kq/kc | cm_leak_mv | CPU s |
|---|---|---|---|---|---|---|---|
| stab1 tt | 100.5 | 9 | 0.55 | 0.0126 | 0.023 | 1.78 | 78 |
| stab2 tt | 137.6 | 9 | 0.91 | 0.0723 | 0.079 | 2.39 | 80 |
| stab1 ss_cold | 113.5 | 8 | 0.71 | 0.0173 | 0.024 | 3.27 | 101 |
| stab2 ss_cold | 149.4 | 7 | -0.17 (overshoot) | 0.0917 | - | 3.93 | 99 |
| stab1 ff_hot | 98.3 | 9 | 0.41 | 0.0112 | 0.027 | 2.81 | 95 |
| stab2 ff_hot | 119.1 | 9 | 0.49 | 0.0453 | 0.092 | 2.03 | 95 |

stab2 ss_cold's kc is negative because the output common mode overshoots: 22.7, -5.5, -31.1, -36.1 mV in
the first four samples (1 - sqrt(e2/e0) assumes a monotonic decay), then -4.4 to -4.7 mV in cycles 12 to
16, inside the 5 mV band by a small margin. stab1 ff_hot undershoots to -18 mV. `make bench BENCH=gain
CORNER=ff_hot`: inv_gain_db = 55.6 (34 dB limit); `make bench BENCH=settle CORNER=ss_cold`: t_settle_ns = 59.9 (90 ns limit).

## Open

- kc under the plan's 0.5 at ff_hot: int1 0.41, int2 0.49. The response lags (refresh of m and of the
  gates) and rings: a larger tail (3u) gave 0.44 at ff_hot and overshot at tt. The sense node's
  load (the pair, now 1u/6u) adds to the lag; not tried: smaller hold or refresh caps, or another sense.
- int2 at ss_cold rings (-36 mV after the 100 mV kick); kc as defined can't describe it.
- CPU: 78 to 80 s at tt, 95 to 101 s at ss_cold and ff_hot (two runs side by side), over the 90 s aim at
  those corners. The switches' RC on the refresh caps (0.5u/1u on 600 fF) was not shortened.
