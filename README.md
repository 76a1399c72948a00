# watdsm

watdsm is a second-order, single-bit switched-capacitor delta-sigma modulator hard macro for the
voice and microphone input of a microcontroller, in IHP SG13G2 with 1.2 V lv MOS. It is clocked at
5.12 MHz and runs at OSR 128 for a 20 kHz band, from 1.14 to 1.32 V and -40 to 85 C. Both
integrators are built around current-starved cascoded inverters instead of OTAs: the loop is a CIFF
structure with input feed-forward, so the loop filter carries only shaped quantisation noise and an
inverter's modest gain and swing are enough.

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
loads. The block-bench figures were made by `signoff sim signoff/watdsm.toml BENCH --corner C` on the
circuits and benches of this commit. The whole-modulator figures (dcmean, offset) are from the
clean-clone sign-off run (`.ci/run`, empty HOME) of commit 2b1727f, which has the circuits and benches
of this commit. The model, the layout and the logic's own benches
are open; `signoff/pending` lists each with its reason.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| DC mean error at -0.5 / 0 / +0.5 FS | within 0.02 FS | -0.00048 / 0.00000 / +0.00048 FS | -0.00048 / 0.00000 / +0.00048 FS | 0.00000 / 0.00000 / 0.00000 FS | dcmean |
| Supply power from VDD and VREFP at 0 FS | at most 170 uW (tt) | 98.01 uW | 75.04 uW | 133.82 uW | dcmean |
| DC mean at 0 FS with mismatch, six seeds | within 0.02 FS | seeds 1 to 6: -0.00144, -0.00240, +0.00288, +0.00337, +0.00625, -0.00192 FS | | | offset |
| First-integrator inverter DC gain (at +-0.20 V output) | at least 34 dB | 55.95 (54.23) dB | 58.25 (56.59) dB | 54.39 (52.45) dB | gain |
| First-integrator settling, 1.7 FS step (1 FS step) | at most 90 ns | 46.6 (42.7) ns | 61.0 (56.2) ns | 41.2 (38.3) ns | settle |
| Inverter loop phase margin, int1 / int2 | at least 45 deg | 99.7 / 119.5 deg | 117.6 / 143.2 deg | 96.1 / 114.1 deg | stab1, stab2 |
| Common-mode recovery from 100 mV on Ci, int1 / int2 | at most 24 cycles | 13 / 5 | 12 / 5 | 13 / 6 | stab1, stab2 |
| Bias start-up (VCM settling) | at most 5 us | 2.09 (2.86) us | 1.88 (2.90) us | 2.94 (3.61) us | startup |
| Quiescent current after trim (code) | within 8 % | 0.43 % (8) | 0.73 % (12) | 0.96 % (4) | trim |

The untrimmed spread of the quiescent current is -12.3 % at ss and +16.3 % at ff; the trim bench also
prints the drift from 27 C and 1.2 V to the corner's temperature and supply (-22.6 % at ss_cold,
+20.8 % at ff_hot): the trim is set once, at 27 C and 1.2 V, and the rows above are judged with that
code at the corner.

## Set-up and use

Two commands do everything on a fresh machine of this kind (Debian with ngspice, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` tool installed):

```
make main          # the whole modulator at tt: the three dc means and the power
bash .ci/run       # installs what the checks use, then runs the test command, make check
```

`make check` runs the Python tests, then `signoff run` whole on each configuration in `signoff/`,
prints `signoff/pending` and its own wall time. `make bench BENCH=settle CORNER=ss_cold` runs one
bench at one corner.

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
