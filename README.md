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
mode sits at VDD/2. VCM comes from a high-resistance divider through a two-stage buffer, and the
summer's resets go to a mid-supply node of their own (vcms), which takes the comparator's kickback.

```
 VINP/VINN --+--> [int1] --x1--> [int2] --x2--+
             |      ^ DAC: VREFP or VSS by v   |
             +------|--------- b3 -----> [summer] <-- a1, a2
                    |                      |
                    +----- v <---- [comparator: StrongARM + SR latch]
 CLK --> [clkgen] --> phi1, phi1d, phi2, phi2d, their complements, comparator clock
 TRIM[3:0], EN --> [bias] --> starving, gate and cascode biases --> int1, int2;  IMON;  bias_ok
 EN, int_rst --> [vcm] --> VCM (buffered) for the integrators, vcms for the summer's resets
 CLK, EN, bias_ok, v --> [dsm_ctrl, SystemVerilog] --> DOUT, READY, int_rst
```

## Results

The figures below were made by the clean-clone sign-off run (`.ci/run`, empty HOME, 8 cores) of
commit afeda99. int1 is simulated from its drawn and extracted layout in every bench that
instantiates it (int1's phase margin and the model's phi2 crossover use its schematic parts, as
`signoff/pending` lists); the other blocks are schematics with estimated wire and plate loads. The
model rows come from the model bench at each corner, with int1's gain, inverter noise and settling
step taken from the extraction; the model's noise is an estimate from .noise. That run ended with
SIGNOFF PASS for int1 (DRC, LVS, extraction, its gain row and its layout fault) and SIGNOFF PASS for
watdsm (26 of 26 items of its spec check, its three planted faults caught). Only SIGNOFF PASS is a
sign-off. The run's wall time was 2737 s, over the 30 minutes aimed at (`doc/verification.rst`).

| Figure | Limit | tt | ss_cold | ff_hot | View, bench |
|---|---|---|---|---|---|
| DC mean error at -0.5 / 0 / +0.5 FS | within 0.02 FS | 0.00048 / 0.00000 / 0.00000 FS | 0.00096 / 0.00048 / 0.00000 FS | 0.00048 / 0.00000 / 0.00000 FS | extracted int1, dcmean |
| Model against transistors on those means | within 0.01 FS | 0.00048 / 0.00000 / 0.00000 FS | 0.00096 / 0.00048 / 0.00000 FS | 0.00048 / 0.00000 / 0.00000 FS | model and extracted int1, dcmean |
| Supply power from VDD and VREFP at -0.5 / 0 / +0.5 FS | at most 170 uW (tt) | 65.25 / 65.66 / 65.25 uW | 49.62 / 50.01 / 49.60 uW | 91.22 / 91.68 / 91.20 uW | extracted int1, dcmean |
| The same against the plan's budget | at most 70 uW at tt (project's own row) | 65.66 uW | | | extracted int1, dcmean |
| DC mean error at 0 FS with mismatch, six seeds | within 0.02 FS | seeds 1 to 6: 0.00144, 0.00433, 0.00192, 0.00385, 0.00385, 0.00192 FS | | | extracted int1, dcmean |
| First-integrator inverter DC gain | at least 34 dB | 53.76 dB | 55.15 dB | 53.36 dB | extracted int1, gain |
| First-integrator settling, the larger of the 1.7 FS step from reset and the 1 FS step from a displaced output | at most 90 ns | 58.0 ns | 84.9 ns | 53.8 ns | extracted int1, settle |
| Inverter loop phase margin, int1 / int2 | at least 45 deg | 103.2 / 100.7 deg | 140.0 / 116.5 deg | 99.1 / 96.7 deg | schematic, stab1, stab2 |
| Common-mode recovery from 100 mV of charge on Ci, int1 / int2 | at most 24 cycles | 13 / 8 | 9 / 9 | 13 / 10 | stab1, stab2 |
| Output common-mode error with 10 nA (int1) and 1 nA (int2) drawn from the virtual grounds, int1 / int2 | at most 20 mV (project's own row) | 1.04 / 1.31 mV | 1.89 / 1.09 mV | 3.04 / 2.44 mV | stab1, stab2 |
| Bias start-up | at most 5 us | 2.23 us | 3.29 us | 2.80 us | schematic, startup |
| VCM settling from start-up | at most 5 us (project's own row) | 3.27 us | 4.69 us | 3.47 us | schematic, startup |
| VCM buffer phase margin | at least 45 deg (project's own row) | 60.9 deg | 53.4 deg | 64.1 deg | schematic, startup |
| Quiescent current after trim (code) | within 8 % | 0.43 % (8) | 0.74 % (12) | 0.96 % (4) | extracted int1, trim |
| Model peak SQNR, ideal integrators | 80 to 95 dB | 87.6 dB | 87.6 dB | 87.6 dB | model; model |
| Model peak SNDR in 20 kHz, mean of six seeds (level) | at least 68 dB; 74 dB stretch | 82.81 dB (-1 dBFS) | 83.57 dB (-1.5 dBFS) | 82.67 dB (-1 dBFS) | model, noise an estimate from .noise; model |
| Model dynamic range in 20 kHz | 76 dB stretch | 85.47 dB | 86.56 dB | 85.18 dB | model, noise an estimate from .noise; model |
| Model refresh noise of int1's batteries, beside the kT/C of Cs1 and Ccm1, in band | printed | -92.60 / -94.49 dBFS^2 | -93.71 / -95.55 dBFS^2 | -92.13 / -94.10 dBFS^2 | model; model |
| Model usable input range | printed | -85.5 to -1 dBFS | -86.6 to -1 dBFS | -85.2 to -1 dBFS | model; model |
| Settling at ss, 1.32 V, -40 C | at most 90 ns (project's own row) | | 63.2 ns | | extracted int1, settle |
| int2 common-mode recovery at ss, 1.14 V, 85 C | at most 24 cycles (project's own row) | | 9 | | schematic, stab2 |

| Logic figure (dsm_ctrl) | Limit | Value | View, bench |
|---|---|---|---|
| Testbench failures, reset test included | 0 | 0 | RTL in Icarus, rtl |
| Setup slack, slow corner, 5 % derate | at least 0 ns | 87.08 ns | the stock flow's routed layout, flow |
| Hold slack, fast corner, 5 % derate | at least 0 ns | 0.15 ns | the stock flow's routed layout, flow |
| Route violations | 0 | 0 | the stock flow's routed layout, flow |

The largest droop of VREFP within a cycle was 0.0024 mV (dcmean, with the pin fed through 10 Ohm and
100 nF). The trim is set once, at 27 C and 1.2 V, and the rows above are judged with that code at the
corner. The common-mode loops meet their rows; at ff_hot int1's removes 0.42 of the error a cycle,
under the 0.5 aimed at, and int2's 0.65. The four planted faults are caught: int1 with one
capacitor's top plates cut off fails LVS; int2 with its CMFB inputs swapped fails int2_cm_stability
(999 cycles); the summer with cb3's size on its a1 capacitors fails model_sndr (29.67 dB at tt); and
dsm_ctrl released from the first flop of its synchroniser fails logic_bench (163441 failures). The
model's usable range runs from minus its dynamic range up to the highest level whose seed-mean SNDR
stays within 3 dB of the peak, and the dynamic range rows come from the model bench's own sweep.

### Power

dcmean measures the macro's supply power from VDD and VREFP; dsm_ctrl's gates run in Icarus and draw
nothing there, so their power is the stock flow's: 5.18 uW at the slow corner and 7.79 uW at the fast
one (`make flow`). The macro takes 65.66 uW at tt on dcmean's figure above, about 70.8 to 73.5 uW
with dsm_ctrl, against 106.5 uW on dcmean's figure at commit 4d31450. Each block's share at tt and
0 FS, from `make power-breakdown` on the circuits of commit aaf91f2 (`doc/power_breakdown.txt`,
extracted int1), is:

| Block | Power at tt |
|---|---|
| int1 (two inverters at 8 uA, CMFB, DAC) | 22.55 uW |
| bias and replicas | 20.54 uW |
| clkgen, with the switch gates that it drives | 10.33 uW |
| int2 (two inverters at 1.64 uA, CMFB) | 5.60 uW |
| vcm (buffered VCM, vcms) | 3.88 uW |
| VREFP (DAC charge) | 1.35 uW |
| comparator | 1.28 uW |
| ctrl's output buffers | 0.12 uW |
| total, as dcmean measures it | 65.66 uW |

The DC transfer on transistors at nine inputs, the model's long spectra and SNDR against input level, and
the trim sweep are make targets whose recorded results are in `doc/`; `doc/datasheet.rst` has them
all, and `doc/verification.rst` has what CI simulates and what it costs.

### int1: schematic against extracted layout, tt

| Figure | Schematic | Extracted layout |
|---|---|---|
| Inverter DC gain | 53.85 dB (`signoff sim signoff/watdsm.toml gain --corner tt`, commit f84c850) | 53.85 dB |
| Settling, 1.7 FS step | 38.1 ns (`signoff sim ... settle --corner tt --schematic`, commit 2097e76) | 58.3 ns |
| Common-mode recovery | 9 cycles (`signoff sim ... stab1 --corner tt --schematic`, commit 2097e76) | 8 cycles |
| Supply power at -0.5 / 0 / +0.5 FS | 62.71 / 63.12 / 62.71 uW (`make power-schematic`, commit 62a9b4a) | 65.25 / 65.66 / 65.25 uW |

The extracted power comes from the clean-clone run of commit afeda99; the commits after it up to
62a9b4a change benches and documents only, so both power figures are of the same circuits. The
other extracted figures are the clean-clone run of commit df86bca, on that commit's circuits, before
the bias, clkgen, vcm and int2 changes. The drawn int1 adds about 1.45 pF of wiring
capacitance, mostly to VSS and between neighbouring lines; the settling slows by about half, from
the virtual grounds' and outputs' wiring and from the gate wires that divide the floating batteries'
coupling capacitors (`doc/notes/int1-layout-*.md`).

### int1 layout

![int1 layout](doc/int1_layout.png)

int1 is drawn by `layout/int1.py` from the kit's PCells: 166.4 x 185.1 um (30,801 um2), DRC clean,
LVS matched (150 devices, 28 ports), with 1.45 pF of extracted wiring capacitance (the clean-clone
run's int1 check). The Cs1 and Ci1 units of both sides share one
common-centroid array with a ring of dummy units, the halves are mirrored about the vertical axis,
and the channel between the two transistor rows is drawn mirror-symmetric so that both sides see the
same neighbours. The picture is made from the GDS by `layout/plot.py` (`make picture`).

The corners were also crossed once outside CI (slow and cold at the high supply, fast and hot and
slow and hot at the low supply, fast and cold at the high supply, and passives against transistors);
`doc/crossings.rst` has every figure and what was mended.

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
yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT` and the `signoff` tool installed):

```
make main          # the whole modulator at tt: the three dc means, the power and the model's agreement
bash .ci/run       # installs what the checks use, then runs the test command, make check
```

`make check` runs the Python tests, draws int1 (`make layout`), then runs `signoff run` whole on each
configuration in `signoff/`, prints `signoff/pending` and its own wall time. Other targets:

| Target | What it runs |
|---|---|
| `make bench BENCH=settle CORNER=ss_cold` | one bench at one corner |
| `make mismatch` | dcmean's six mismatch samples at tt |
| `make power-schematic` | dcmean at tt with every block on its schematic, int1 too |
| `make model-corners` | the model bench at each corner, then the long model runs on its parameters (`doc/model_long_runs.txt`, `doc/model_spectrum.png`, `doc/model_sndr_levels.png`) |
| `make power-breakdown` | dcmean's deck at tt and 0 FS with each block's supply pin metered (`doc/power_breakdown.txt`) |
| `make dc-transfer` | dcmean at tt at nine inputs from -0.8 to +0.8 FS (`doc/dc_transfer.csv`, `doc/dc_transfer.png`) |
| `make trim-sweep` | every trim code at each corner's process (`doc/trim_sweep.csv`, `doc/trim_sweep.png`) |
| `make flow` | dsm_ctrl through the stock OpenROAD flow |
| `make crossings` | the block benches at the crossings of the corners, outside CI (`doc/crossings.rst`) |

The trim procedure is a tool for the tester: `python3 -m watdsm.trim --log trim.log readings.txt`
reads IMON readings from a tester's output and prints the code (`doc/trim.rst`).

`signoff` is a tool this project needs and does not contain. It judges the project against the
specification's locked limits (`signoff/watdsm.limits.toml` and `signoff/int1.limits.toml`, copies
of the lock). Its last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN`
means that everything that failed is on the pending list, which is not a sign-off.

## Layout of the project

| Path | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE subcircuits; `watdsm.sp` is the top level |
| `rtl/` | `dsm_ctrl.sv`, the control logic, run inside ngspice through d_cosim with Icarus (`circuits/ctrl.sp`), and its self-checking testbench |
| `flow/` | the stock OpenROAD flow's settings and constraints for dsm_ctrl |
| `benches/` | ngspice decks and the Python command benches that run them |
| `watdsm/` | Python product code: the loop model (`model.py`, `longrun.py`), the trim procedure and the bitstream measurements |
| `layout/` | `int1.py`, the klayout.db script that draws int1 (`make layout`), and `plot.py`, which draws `doc/int1_layout.png` from its GDS (`make picture`) |
| `signoff/` | the sign-off configurations (`watdsm.toml`, `int1.toml`), the locked limits and the pending list |
| `crossings/` | the crossings' configuration and runner (`make crossings`, outside CI) |
| `tests/` | pytest tests of the Python code; `tests/faults/` holds the planted faults' patches |
| `doc/` | the datasheet, the model and trim references, the design review, the crossings, what CI simulates, and the notes on each design failure |

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V |
| VREFP | in | DAC high reference, at most VDD; full scale is VREFP - VSS as a differential peak |
| VINP, VINN | in | differential input, common mode VDD/2 +- 0.1 V |
| CLK | in | 5.12 MHz, 50 +- 5 % duty |
| EN | in | 1 runs; 0 turns the bias off, resets the integrators and holds DOUT and READY low; hold at 0 until VDD is within its range, since nothing in the macro watches the supply |
| TRIM[3:0] | in | binary-weighted trim of the inverters' quiescent current, static |
| IMON | out | a replica of the inverters' current, Iq/24 (333 nA at target), sunk from a tester holding the pin at VDD/2 |
| DOUT | out | bitstream, 1 = +1, changes after CLK rises |
| READY | out | high 32 cycles after the integrators are released |
