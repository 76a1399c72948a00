# watdsm

watdsm is a second-order, single-bit switched-capacitor delta-sigma modulator hard macro for the
voice and microphone input of a microcontroller, in IHP SG13G2 with 1.2 V lv MOS. It is clocked at
5.12 MHz and runs at OSR 128 for a 20 kHz band, from 1.14 to 1.32 V and -40 to 85 C. Both
integrators are built around current-starved cascoded inverters instead of OTAs: the loop is a CIFF
structure with input feed-forward, so the loop filter carries only shaped quantisation noise and an
inverter's modest gain and swing are enough. Each input gate of an inverter hangs on a floating bias
refreshed every cycle from a replica. The common mode of each integrator is held by two integrating
paths: a small capacitor a side (Ccm) drains the virtual ground towards VCM every cycle, and a
switched-capacitor common-mode loop moves the reference of the floating biases until the output common
mode sits at VDD/2.

```
 VINP/VINN --+--> [int1] --x1--> [int2] --x2--+
             |      ^ DAC: VREFP or VSS by v   |
             +------|--------- b3 -----> [summer] <-- a1, a2
                    |                      |
                    +----- v <---- [comparator: StrongARM + SR latch]
 CLK --> [clkgen] --> phi1, phi1d, phi2, phi2d, their complements, comparator clock
 TRIM[3:0], EN --> [bias] --> starving, gate and cascode biases --> int1, int2;  IMON;  bias_ok
 EN --> [vcm] --> VDD/2 for the references and resets
 CLK, EN, bias_ok, v --> [dsm_ctrl, SystemVerilog] --> DOUT, READY, int_rst
```

## Results

Every figure below is from the schematic (no block is drawn yet), with estimated wire and plate
loads, and was made by the clean-clone sign-off run (`.ci/run`, empty HOME, 8 cores) of commit
d261e83, which has the circuits and benches of this commit. That run ended SIGNOFF OPEN: every
transistor row below is met at every corner, and the open rows (the model, the logic's bench and
flow) are parts not built yet, listed in `signoff/pending` with the int1 layout and the planted
faults. Its wall time was 1464 s.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| DC mean error at -0.5 / 0 / +0.5 FS | within 0.02 FS | 0.00000 / 0.00000 / 0.00000 FS | 0.00000 / 0.00048 / 0.00000 FS | 0.00000 / 0.00000 / 0.00000 FS | dcmean |
| Supply power from VDD and VREFP at -0.5 / 0 / +0.5 FS | at most 170 uW (tt) | 103.6 / 104.1 / 103.6 uW | 80.2 / 80.5 / 80.1 uW | 140.6 / 141.1 / 140.6 uW | dcmean |
| DC mean error at 0 FS with mismatch, six seeds | within 0.02 FS | seeds 1 to 6: 0.00096, 0.00000, 0.00048, 0.00048, 0.00096, 0.00192 FS | | | dcmean |
| First-integrator inverter DC gain (at +-0.20 V output) | at least 34 dB | 56.3 (55.8) dB | 58.4 (57.9) dB | 55.6 (55.1) dB | gain |
| First-integrator settling, 1.7 FS step (1 FS step) | at most 90 ns | 46.4 (43.1) ns | 59.9 (62.9) ns | 41.4 (38.7) ns | settle |
| Inverter loop phase margin, int1 / int2 | at least 45 deg | 100.5 / 137.6 deg | 113.5 / 149.4 deg | 98.3 / 119.1 deg | stab1, stab2 |
| Common-mode recovery from 100 mV of charge on Ci, int1 / int2 | at most 24 cycles | 9 / 9 | 8 / 7 | 9 / 9 | stab1, stab2 |
| Output common-mode error with 10 nA (int1) and 1 nA (int2) drawn from the virtual grounds, int1 / int2 | at most 20 mV (project's own row) | 1.8 / 2.4 mV | 3.3 / 3.9 mV | 2.8 / 2.0 mV | stab1, stab2 |
| Bias start-up (VCM settling) | at most 5 us | 1.62 (3.17) us | 2.09 (4.00) us | 2.93 (3.94) us | startup |
| Quiescent current after trim (code) | within 8 % | 0.43 % (8) | 0.73 % (12) | 0.96 % (4) | trim |

The untrimmed spread of the quiescent current is -12.3 % at ss and +16.3 % at ff; the trim bench also
prints the drift from 27 C and 1.2 V to the corner's temperature and supply (-22.6 % at ss_cold,
+20.8 % at ff_hot): the trim is set once, at 27 C and 1.2 V, and the rows above are judged with that
code at the corner. The common-mode loops meet their rows, but at ff_hot they remove 0.41 (int1) and
0.49 (int2) of the error a cycle, under the 0.5 aimed at. A whole-modulator run takes about
10 CPU-minutes (`doc/notes/sim-dcmean-cpu.md`); `doc/verification.rst` has what CI simulates.

## Departure from the specification

The specification has the common-mode loop return the output common mode "through the starving
current". Built that way, with the CMFB's hold capacitor on the NMOS starving gate, 100 mV of
common-mode charge on Ci1 drove that gate from 0.35 V to the rail while the trip point moved only
8.5 mV, and the output common mode stayed 93 mV high for 40 cycles (the cm deck at tt, trim code 8, on
the first common-mode circuit, `doc/notes/int1-cm-integrating-paths.md`). A starving device near triode
leaves the input device to set the current, so the trip point has about 10 mV of range that way, far
less than a charge error needs. The CMFB therefore acts on vcf, the reference against which the
inverters' floating batteries are refreshed, and each trip point follows vcf over its whole range. The
locked common-mode rows (int1_cm_stability, int2_cm_stability) are judged on this circuit.

## Set-up and use

Two commands do everything on a fresh machine of this kind (Debian with ngspice, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` tool installed):

```
make main          # the whole modulator at tt: the three dc means and the power
bash .ci/run       # installs what the checks use, then runs the test command, make check
```

`make check` runs the Python tests, then `signoff run` whole on each configuration in `signoff/`,
prints `signoff/pending` and its own wall time. `make bench BENCH=settle CORNER=ss_cold` runs one
bench at one corner, and `make mismatch` runs dcmean's six mismatch samples at tt. `make main`
exits non-zero while the model is not built, because its dcmean runs print no agreement with it
(the model_agreement row); the three means and the power are printed above that verdict.

`signoff` is a tool this project needs and does not contain. It judges the project against the
specification's locked limits (`signoff/watdsm.limits.toml`, a copy of the lock). Its last line is
the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means that everything that failed
is on the pending list, which is not a sign-off.

## Layout of the project

| Path | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE subcircuits; `watdsm.sp` is the top level |
| `rtl/dsm_ctrl.sv` | the control logic, run inside ngspice through d_cosim with Icarus (`circuits/ctrl.sp`) |
| `benches/` | ngspice decks and the Python command benches that run them |
| `watdsm/` | Python product code: the trim procedure and the bitstream measurements |
| `tests/` | pytest tests of the Python code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the notes on each design failure |

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V |
| VREFP | in | DAC high reference, at most VDD; full scale is VREFP - VSS as a differential peak |
| VINP, VINN | in | differential input, common mode VDD/2 +- 0.1 V |
| CLK | in | 5.12 MHz, 50 +- 5 % duty |
| EN | in | 1 runs; 0 turns the bias off, resets the integrators and holds DOUT and READY low |
| TRIM[3:0] | in | binary-weighted trim of the inverters' quiescent current, static |
| IMON | out | a replica of the inverters' current, Iq/24 (333 nA at target), sunk from a tester holding the pin at VDD/2 |
| DOUT | out | bitstream, 1 = +1, changes after CLK rises |
| READY | out | high 32 cycles after the integrators are released |
