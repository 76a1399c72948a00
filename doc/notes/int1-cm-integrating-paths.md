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
  mode; one network for both sides), and a five-transistor transconductor (m against VCM, about 0.25 uA
  tail from vbns) integrates the error on a hold cap. So the output common mode goes to VDD/2 exactly
  and the trip point takes whatever shift the virtual grounds need (R16: a proportional loop leaves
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
sits on vbns. The refresh then lags: a gate kept 0.87 of its error a cycle with the 15 fF / 45 fF refresh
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

`make bench BENCH=stab1 CORNER=tt` and `BENCH=stab2` (trim code 8):

| run | pm_deg | cm_settle_cycles | kc | kq | kq/kc | cm_leak_mv | CPU s |
|---|---|---|---|---|---|---|---|
| stab1 tt | 100.3 | 6 | 0.60 | 0.0195 | 0.033 | 2.31 | 105 |
| stab2 tt | 136.7 | 8 | 0.85 | 0.0998 | 0.118 | 1.69 | 106 |
| stab1 ss_cold (code 12) | 113.7 | 5 | 0.67 | 0.0210 | 0.031 | 1.15 | 113 |
| stab2 ss_cold | no value: int2_ac found no 0 dB crossing in phi1 | | | | | | 13 |
| stab1 ff_hot (code 4) | 98.2 | 999 | 0.46 | 0.0186 | 0.040 | 8.52 | 98 |
| stab2 ff_hot (code 4) | 118.8 | 999 | 0.54 | 0.0564 | 0.104 | 7.41 | 100 |

`make bench BENCH=settle CORNER=tt`: t_settle_ns = 48.6 (90 ns limit); `make bench BENCH=gain CORNER=tt`:
inv_gain_db = 56.6.

## Open

- ff_hot: both loops settle within 5 cycles, then sit 7 to 8.5 mV high to the end of the run. The
  transconductor holds m about 5 to 7 mV above VCM: a systematic offset, since its output vcf (about
  0.58 V) and its mirror's diode od (0.81 V at 1.32 V) are 0.23 V apart. Longer devices (pair 6u, mirror
  8u) were tried once on a 3 us scratch run and gave a larger undershoot (more gate load on m); not kept.
  A cascode or a load whose drains sit at the same voltage is the next try.
- ss_cold, int2_ac: in phi1 the loop gain falls to a plateau near 0 dB above 1 GHz (capacitive
  feedthrough); the old circuit dipped to -0.27 dB and came back, the new one (larger refresh caps)
  stays at +0.36 dB, so `meas ... when magp=0` finds nothing and the bench fails on the sentinel.
  The phase margin should be taken at the active crossing, not on the feedthrough plateau.
- kc at ff_hot (0.46 for int1) is under the plan's 0.5.
- CPU: 98 to 113 s a run, over the 90 s aim.
