watdsm datasheet
================

watdsm is a second-order, single-bit switched-capacitor delta-sigma modulator hard macro in IHP
SG13G2, built from 1.2 V lv MOS only. The loop is a CIFF structure with input feed-forward
(a1 = 1.7370, a2 = 0.8074, b1 = b3 = c1 = c2 = 1, b2 = 0, both integrators delaying), so the loop
filter carries only shaped quantisation noise. Each integrator is therefore a pseudo-differential
pair of current-starved cascoded inverters instead of an OTA, with each inverter's input gates on
floating biases refreshed every cycle. The macro is clocked at 5.12 MHz and runs at an oversampling
ratio of 128 for a 20 kHz band. It contains its own bias with a 4-bit current trim, a mid-supply
reference, a non-overlapping clock generator, a StrongARM comparator and the control logic that
resets the integrators and flags valid data. The output is the one-bit stream on DOUT. A decimation
filter is not part of the macro.

Pins
----

The top level is the subcircuit ``watdsm`` in ``circuits/watdsm.sp``. Its nodes are, in order,
vinp, vinn, vrefp, clk, en, trim0 to trim3, imon, dout, ready, vdd and vss.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - One supply domain, 1.14 to 1.32 V.
   * - VREFP
     - in
     - High reference of the feedback DAC (VSS is the low one), at most VDD. Full scale is
       VREFP - VSS as a differential peak.
   * - VINP, VINN
     - in
     - Differential input, common mode VDD/2 +- 0.1 V.
   * - CLK
     - in
     - 5.12 MHz clock, 50 +- 5 % duty.
   * - EN
     - in
     - High runs the macro. Low turns the bias off, resets the integrators and holds DOUT and READY
       low, with or without CLK. Hold EN low until VDD is within its range: the macro has no
       power-on detector, and bias_ok does not watch the supply.
   * - TRIM[3:0]
     - in
     - Binary-weighted trim of the inverters' quiescent current, static.
   * - IMON
     - out
     - Replica of the first-integrator inverter current divided by 24 (333 nA at target), sunk from a
       tester that holds the pin at VDD/2.
   * - DOUT
     - out
     - Bitstream, 1 stands for +1. It changes after CLK rises.
   * - READY
     - out
     - High 32 cycles after the integrators are released.

Reset and output timing
~~~~~~~~~~~~~~~~~~~~~~~

The control logic (``rtl/dsm_ctrl.sv``) has one asynchronous reset, rst_n, which is EN AND bias_ok.
bias_ok rises once the bias block's reference carries a set share of its current. It does not watch
the supply, so with EN high through a slow supply ramp the reset ends, and READY rises, before VDD
reaches 1.14 V. EN is to be held low until VDD is within its range. The reset is asserted at once
when either signal goes low. Its release passes through a two-flop synchroniser and takes effect on
the second CLK rise after rst_n rises. From that release the integrators are held in reset
(int_rst high) for 32 CLK cycles, and READY rises 32 cycles after int_rst falls. READY is therefore
high 66 CLK rises after rst_n rises, about 12.9 us at 5.12 MHz, and the bias start-up comes before
that when EN rises.

EN low clears DOUT and READY at once through the asynchronous reset. It also forces int_rst in the
transistor buffers that drive the integrators, so the integrators are reset even before the logic
has seen a clock edge.

The comparator decides at each CLK fall. DOUT is that decision registered on the next CLK rise, so
DOUT changes just after CLK rises and is steady at the CLK fall, where the testbenches sample it.
VINP above VINN gives more ones, and the mean of the stream taken as +-1 values is the input in FS.
The first bit read at the CLK fall after READY rises is the decision made 31 cycles after the
integrators were released.

For the case in which rst_n is high from the first moment, the logic holds an 8-bit power-up
signature, reset by rst_n to the complement of its pattern and loaded with the pattern at every CLK
rise. Until it holds the pattern, each CLK rise restarts the synchroniser, whose low output resets
DOUT, the counter, int_rst and READY, and the normal sequence follows. A random power-up state
matches the pattern in about one case in 256. In that case no reset takes place, and the counter,
int_rst and READY start from their random state. Holding EN low until VDD is within its range avoids
this case. Before the first CLK rise or reset the outputs of the logic are undefined.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Quantity
     - Range
     - Conditions in the testbenches
   * - Supply VDD
     - 1.14 to 1.32 V
     - The corners are 1.2 V (tt), 1.14 V (ss_cold) and 1.32 V (ff_hot).
   * - Temperature
     - -40 to 85 C
     - 27 C (tt), -40 C (ss_cold), 85 C (ff_hot).
   * - CLK
     - 5.12 MHz, duty 50 +- 5 %
     - 1 ns edges through 100 Ohm.
   * - Input common mode
     - VDD/2 +- 0.1 V
     - Each input driven through 1 kOhm.
   * - VREFP
     - tied to VDD, or a reference at most VDD
     - Fed from the source through 10 Ohm, with 100 nF at the pin. The package is not modelled.
   * - Full scale (FS)
     - VREFP - VSS as a differential peak
     - 1.2 V at tt with VREFP tied to VDD. A DC input of u FS is VINP - VINN = u (VREFP - VSS).
   * - Input level
     - up to about -1 dBFS
     - The model's SNDR falls above that level (see Plots).
   * - TRIM[3:0]
     - static, VSS or VDD
     - The code chosen at 27 C and 1.2 V for the corner's process.
   * - IMON
     - held at VDD/2
     - Held at VDD/2 in every testbench. No run was made with the pin open.
   * - DOUT, READY
     - 
     - Each loaded with 50 fF.

With VREFP tied to VDD the full scale follows the supply. A reference below VDD was run once, at
ss, 1.14 V, -40 C with VREFP at 1.0 V, and met the DC-mean row at 0 and +0.5 FS (``make crossings
CROSSINGS=`` on commit 8babae7, schematic, in *Crossings*, section Results). The largest droop of VREFP
within a clock cycle was 0.0024 mV with the feed above (dcmean in the clean-clone run of commit
afeda99, extracted int1), so the macro has no decoupling capacitor of its own on VREFP.

The trim is set once for each part, at 27 C and 1.2 V, and the code then stays for every supply and
temperature. Each first-integrator inverter carries (22 + code)/30 of the bias block's reference,
8 uA at code 8 at typical. The tester holds IMON at VDD/2 and reads its current for each code that
the search asks for. ``python3 -m watdsm.trim --log station.log readings.txt`` runs the search on a
file of readings, and ``--prompt`` asks for one reading at a time. The tool exits with 0 and the
chosen code, with 2 for a rejected reading, and with 3 when the part is out of trim range and is not
to be used. The procedure, the reading format and the messages are described in *Trim*, sections
Procedure and Running the tool (``doc/trim.rst``).

Characteristics
---------------

The table holds every row of the specification and the project's own rows. Each figure is the worst
over the corners that the row is judged at. int1 is the drawn first integrator, and where the view
reads "extracted int1" the other blocks are schematics with estimated wire and plate loads. The runs
are these:

- ``.ci/run`` afeda99 is the clean-clone sign-off run of commit afeda99 (``.ci/run``, empty HOME,
  8 cores), which runs ``signoff run`` on ``signoff/int1.toml`` and ``signoff/watdsm.toml``. It ran
  every row below except the untrimmed spread and the schematic power.
- The untrimmed spread comes from ``make trim-sweep`` at commit 390dde5, and the schematic power from
  ``make power-schematic`` at commit 62a9b4a, whose circuits are those of afeda99.

.. list-table::
   :header-rows: 1
   :widths: 27 13 19 20 21

   * - Figure
     - Limit
     - Worst (corner)
     - View
     - Run
   * - Inverter DC gain, first integrator
     - at least 34 dB
     - 53.36 dB (ff_hot)
     - extracted int1
     - ``.ci/run`` afeda99
   * - First-integrator settling to 0.1 %, the larger of the 1.7 FS step from reset and the 1 FS step
       from a displaced output
     - at most 90 ns
     - 84.9 ns (ss_cold, the 1.7 FS step; 80.5 ns for the 1 FS step)
     - extracted int1
     - ``.ci/run`` afeda99
   * - DC mean error at -0.5, 0 and +0.5 FS, typical
     - within 0.02 FS
     - 0.00048 FS (tt)
     - extracted int1
     - ``.ci/run`` afeda99
   * - DC mean error at -0.5, 0 and +0.5 FS, every corner
     - within 0.02 FS
     - 0.00096 FS (ss_cold, -0.5 FS)
     - extracted int1
     - ``.ci/run`` afeda99
   * - DC mean error at 0 FS with mismatch, six seeds
     - within 0.02 FS
     - 0.00433 FS (tt, seed 2)
     - extracted int1
     - ``.ci/run`` afeda99
   * - Quiescent current of a first-integrator inverter after trim (code)
     - within 8 %
     - 0.96 % (ff_hot, code 4)
     - extracted int1
     - ``.ci/run`` afeda99
   * - Untrimmed spread of that current at code 8
     - printed
     - -12.3 % (ss_cold) to +16.3 % (ff_hot)
     - schematic
     - ``make trim-sweep`` at 390dde5
   * - Drift of that current with supply and temperature
     - printed
     - -22.6 % (ss_cold, 1.14 V, -40 C) to +20.7 % (ff_hot, 1.32 V, 85 C) from the trimmed current
     - extracted int1
     - ``.ci/run`` afeda99
   * - Supply power from VDD and VREFP at -0.5, 0 and +0.5 FS, typical
     - at most 170 uW
     - 65.66 uW (tt, 0 FS)
     - extracted int1
     - ``.ci/run`` afeda99
   * - The same, every block on its schematic
     - at most 170 uW
     - 62.71 / 63.12 / 62.71 uW at -0.5 / 0 / +0.5 FS (tt); 65.25 / 65.66 / 65.25 uW on the extracted
       int1 in ``.ci/run`` afeda99
     - schematic
     - ``make power-schematic`` at 62a9b4a
   * - Supply power at the other corners
     - printed
     - 91.68 uW (ff_hot, 0 FS)
     - extracted int1
     - ``.ci/run`` afeda99
   * - Model peak SQNR with ideal integrators
     - 80 to 95 dB
     - 87.60 dB at -3 dBFS (every corner)
     - model
     - ``.ci/run`` afeda99
   * - Model peak SNDR in 20 kHz
     - at least 68 dB
     - 82.67 dB at -1 dBFS (ff_hot), each level the mean of six seeds
     - model, noise an estimate from .noise
     - ``.ci/run`` afeda99
   * - Model against transistors on the three DC means
     - within 0.01 FS
     - 0.00096 FS (ss_cold at -0.5 FS)
     - model and extracted int1
     - ``.ci/run`` afeda99
   * - Model peak SNDR, stretch
     - at least 74 dB
     - 82.67 dB (ff_hot)
     - model, noise an estimate from .noise
     - ``.ci/run`` afeda99
   * - Model dynamic range in 20 kHz, stretch
     - at least 76 dB
     - 85.18 dB (ff_hot)
     - model, noise an estimate from .noise
     - ``.ci/run`` afeda99
   * - Inverter loop phase margin, first integrator
     - at least 45 deg
     - 99.1 deg (ff_hot)
     - int1's schematic parts
     - ``.ci/run`` afeda99
   * - Inverter loop phase margin, second integrator
     - at least 45 deg
     - 96.7 deg (ff_hot)
     - schematic
     - ``.ci/run`` afeda99
   * - First-integrator common-mode recovery from 100 mV of charge on Ci1
     - at most 24 cycles
     - 13 cycles (tt, ff_hot)
     - extracted int1
     - ``.ci/run`` afeda99
   * - Second-integrator common-mode recovery from 100 mV of charge on Ci2
     - at most 24 cycles
     - 10 cycles (ff_hot)
     - schematic
     - ``.ci/run`` afeda99
   * - Bias start-up from zero
     - at most 5 us
     - 3.29 us (ss_cold)
     - schematic
     - ``.ci/run`` afeda99
   * - VCM settling from start-up (project's row)
     - at most 5 us
     - 4.69 us (ss_cold)
     - schematic
     - ``.ci/run`` afeda99
   * - Logic testbench failures
     - 0
     - 0
     - RTL in Icarus
     - ``.ci/run`` afeda99
   * - Logic setup slack, slow corner, 5 % derate
     - at least 0 ns
     - 87.08 ns (slow)
     - the flow's routed layout
     - ``.ci/run`` afeda99
   * - Logic hold slack, fast corner, 5 % derate
     - at least 0 ns
     - 0.15 ns (fast)
     - the flow's routed layout
     - ``.ci/run`` afeda99
   * - Logic route violations
     - 0
     - 0
     - the flow's routed layout
     - ``.ci/run`` afeda99
   * - Output common-mode error, 10 nA drawn from each first-integrator virtual ground (project's row)
     - at most 20 mV
     - 3.04 mV (ff_hot)
     - extracted int1
     - ``.ci/run`` afeda99
   * - Output common-mode error, 1 nA drawn from each second-integrator virtual ground (project's
       row)
     - at most 20 mV
     - 2.44 mV (ff_hot)
     - schematic
     - ``.ci/run`` afeda99
   * - First-integrator settling at ss, 1.32 V, -40 C (project's row)
     - at most 90 ns
     - 63.2 ns
     - extracted int1
     - ``.ci/run`` afeda99
   * - Second-integrator common-mode recovery at ss, 1.14 V, 85 C (project's row)
     - at most 24 cycles
     - 9 cycles
     - schematic
     - ``.ci/run`` afeda99
   * - Supply power at tt against the plan's budget (project's row)
     - at most 70 uW
     - 65.66 uW (0 FS)
     - extracted int1
     - ``.ci/run`` afeda99
   * - VCM buffer loop phase margin (project's row)
     - at least 45 deg
     - 53.4 deg (ss_cold)
     - schematic
     - ``.ci/run`` afeda99
   * - Second-integrator inverter DC gain
     - printed (at least 34 dB asked of int1's)
     - 56.1 dB (ff_hot)
     - schematic
     - ``.ci/run`` afeda99

The DC mean is the triangular-weighted mean of 128 DOUT bits, taken from 32 cycles after the
integrators are released, with no offset trim. Gain, settling and every whole-modulator row use the
trim code chosen at 27 C and 1.2 V. The power is the average over the 128 measured cycles. The clean-clone run
ended with SIGNOFF PASS for ``signoff/int1.toml`` and for ``signoff/watdsm.toml`` (26 of 26 spec
items, three planted faults caught), in 2737 s of wall time.

At ff_hot the first integrator's common-mode feedback removes 0.42 of the output error each cycle
(extracted int1, ``.ci/run`` afeda99), under the half that the plan aims for; the second's removes
0.50 to 0.65 at the three corners. This is listed in ``signoff/pending``, and the locked common-mode
rows are met at every corner.

The model's parameters come from the model bench at each corner. int1's DC gain, its inverters' noise
and its settling step are taken from its extraction. Its phi2 loop crossover, which with the step's
tail sets the noise bandwidth, is taken on int1's schematic parts. int2's gain and current come from
its own gain deck. The capacitors come from the kit's MIM model at the drawn sizes and the loop
coefficients from the summer's schematic.

Power
-----

The supply power of the macro at tt and 0 FS is split over its blocks below. The figures come from
``make power-breakdown`` on the circuits of commit aaf91f2 (its record ``doc/power_breakdown.txt``),
which runs dcmean's whole-modulator deck with each block's VDD pin fed through a 0 V source of its
own, the extracted int1 and the other blocks on their schematics. The switches' gate charge is drawn
by the clock generator, which drives them, so the summer's own figure is nil.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Power at tt (uW)
     - Share
   * - First integrator, int1 (two inverters at 8 uA, CMFB, DAC switches)
     - 22.55
     - 34 %
   * - Bias and replicas
     - 20.54
     - 31 %
   * - Clock generator, with the switches' gates that it drives
     - 10.33
     - 16 %
   * - Second integrator, int2 (two inverters at 1.64 uA, CMFB)
     - 5.60
     - 9 %
   * - VCM and vcms (buffered main reference, summer node)
     - 3.88
     - 6 %
   * - VREFP (DAC charge)
     - 1.35
     - 2 %
   * - Comparator
     - 1.28
     - 2 %
   * - Control logic's output buffers (transistors in ``circuits/ctrl.sp``)
     - 0.12
     - 0 %
   * - Summer
     - 0.00
     - 0 %
   * - Total, as dcmean measures it
     - 65.66
     - 100 %

dsm_ctrl's gates are simulated in Icarus inside ngspice and draw no supply current there. Their
power comes from the stock flow's report: 5.18 uW at the slow corner and 7.79 uW at the fast one
(``make flow``, the routed layout). The macro therefore takes about 70.8 to 73.5 uW at tt, as
dcmean's 65.66 uW plus the flow's figure. At commit 4d31450 the same dcmean
figure was 106.5 uW. The way there is recorded in ``doc/notes/power-budget-attempts.md``.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the model's
noise is an estimate built from the following parts:

- kT/C of the sampling capacitor Cs and of the common-mode drain capacitor Ccm in each integrator,
  over two phases and both sides.
- The refresh noise of the first integrator's floating batteries. Each inverter gate shares charge
  once a cycle with a refresh capacitor that has sampled the replica's bias, so each side's trip
  point carries a sampled kT/C that the pseudo-differential pair does not cancel. It is computed from
  the coupling, refresh and gate capacitances and each input device's gm at the corner, and referred
  to the input through (Cs1 + Ccm1)/Cs1 (*Behavioural model*, section Refresh noise of the gate
  batteries).
- The white and 1/f noise of the first integrator's inverters, from .noise at the reset operating
  point (the inverter closed on itself through its reset switch). The noise of the inverter stack's
  six devices is summed at the output, turned back into a current through the output impedance and
  referred to the input by the stack's transconductance, each gate's share through its coupling
  capacitor. Both parts reach the input multiplied by (Cs1 + Ccm1)/Cs1, since Ccm1 also sees the
  virtual ground. The white part is sampled with the closed loop's noise bandwidth in phi2, the larger
  of the active crossover and the settling step's tail. The 1/f part reaches the input unsampled.
- The second integrator's inverter noise, taken as the first's white density scaled by the ratio of
  the two inverters' currents, both measured at the corner.
- The comparator's noise, taken as the summer's sampled kT/C on both inputs, doubled for the latch,
  and referred to the comparator's input sum.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - First-integrator inverter, white input noise (nV/rtHz)
     - 7.58
     - 6.48
     - 8.51
   * - The same at 1 kHz, white and 1/f (nV/rtHz)
     - 114.3
     - 102.7
     - 124.6
   * - Sampled noise at the first integrator's input, rms each cycle (uFS)
     - 235.5
     - 194.4
     - 246.4
   * - kT/C of Cs1 and Ccm1 in band (dBFS^2)
     - -94.49
     - -95.55
     - -94.10
   * - Refresh noise of int1's batteries in band (dBFS^2)
     - -92.60
     - -93.71
     - -92.13
   * - Comparator noise referred to the loop's sum, rms (mFS)
     - 4.23
     - 3.75
     - 4.41
   * - In-band noise at the peak-SNDR level, seed 0 (dBFS^2)
     - -87.4
     - -88.1
     - -86.5

All figures are model figures with the noise an estimate from .noise, printed by the model bench in
``.ci/run`` afeda99, the last row from ``make model-corners`` at commit 6979ce8 (its record
``doc/model_long_runs.txt``). The first three rows come from the extracted int1. The refresh noise is
larger than the kT/C of the sampling and drain capacitors at every corner.

The estimate leaves out the switches' noise in the integrating phase beyond their kT/C, the refresh
noise of the second integrator's batteries (shaped by the first integrator's gain), the noise of the
common-mode feedback, the noise of the bias and of the references, and clock jitter. The StrongARM
latch's own noise is not analysed, because ngspice cannot analyse a regenerating latch. The settling
residual comes from a short transient of the harder step at the corner, with slewing as a
step-dependent error. The inverters' distortion is represented only by hard clipping at +-0.2 V a
side. The comparator's offset is zero, since the corner runs hold no mismatch. Each SNDR is the mean
over six seeds at that level, and the peak is taken on those means.

Departures from the specification
---------------------------------

The specification has the common-mode loop return the pair's output common mode through the
starving current. Built that way, with the hold capacitor on the NMOS starving gate, 100 mV of
common-mode charge on Ci1 drove that gate to the rail while the trip point moved only 8.5 mV, and the
output common mode stayed 93 mV high for 40 cycles (the cm deck at tt, trim code 8, on the first
common-mode circuit, ``doc/notes/int1-cm-integrating-paths.md``). A starving device near triode
leaves the input device to set the current, which gives the trip point about 10 mV of range. The
common-mode feedback therefore acts on vcf, the reference against which the floating batteries are
refreshed, and each trip point follows vcf over its whole range (*Design review*, section Third
review, R20). The locked
common-mode rows are judged on this circuit.

The specification asks for the comparator's noise as an estimate from .noise. ngspice cannot
analyse the noise of a regenerating latch, so the model takes the summer's sampled kT/C, doubled,
as described under Noise estimate. The comparator's offset enters the model runs at the corners as
zero. With a 5 mV offset at the summing node and the other blocks at their budgets, the model gave
82.8 dB peak SNDR (``make long-runs PARAMS="ideal budget"`` at commit 9b43417, model, in *Behavioural
model*, section Long runs).

The specification asks for the model's parameters from the extracted core. int1's gain, its
inverters' noise and its settling step are taken from the extraction, while the phi2 crossover is
taken on int1's schematic parts. At ss_cold that crossover lies on the capacitive feed-through plateau
and is refused, so there the noise bandwidth comes from the settling step's tail alone. The second
integrator's gain comes from its own gain deck on its schematic.

int1's phase margin (int1_stability) is taken on int1's schematic parts, without wire loads, because
the flat extraction leaves no place to break the inverters' loops. The other stab1 figures, gain,
settle, trim and dcmean use the extraction, and this view is listed in ``signoff/pending``.

CI aims at 30 minutes. The clean-clone run of commit f62a99d took 2567 s on 8 cores, with each
whole-modulator run at 10.0 to 10.8 CPU-minutes on its first try, over the plan's 9, and about 220
CPU-minutes in all, over the plan's 200 (``signoff/pending``, dcmean-cpu and ci-cpu). Some
whole-modulator runs stop on 'timestep too small' or find no operating point and are run again by the
bench (two of fifteen in that run), which is listed in ``signoff/pending`` (*Verification*).

Plots
-----

.. image:: model_spectrum.png
   :alt: model output spectrum of a 1 kHz sine at the peak level, ideal loop and the three corners

Model output spectrum of a 1 kHz sine at each set's peak level, for the ideal loop and the three
corners' parameters, with the noise an estimate from .noise (``make model-corners`` at commit
6979ce8).

.. image:: model_sndr_levels.png
   :alt: model SNDR against input level from -80 to 0 dBFS, ideal loop and the three corners

Model SNDR against input level for the same sets, each level the mean of six seeds (``make
model-corners`` at commit 6979ce8). At -0.5 dBFS the corners give 67.4 to 71.8 dB and at 0 dBFS 48.6
to 48.7 dB, because the loop overloads, so the usable range ends at -1 dBFS.

.. image:: dc_transfer.png
   :alt: dc transfer of the whole modulator at tt, transistors and model, with the error against input

DC transfer of the whole modulator on transistors at tt with the extracted int1, at least nine DC
inputs from -0.8 to +0.8 FS, each the triangular mean of 128 bits after 32 cycles, with the model's
mean beside it (``make dc-transfer``, whose commit the plot's title and ``doc/dc_transfer.csv``
print).

.. image:: trim_sweep.png
   :alt: inverter quiescent current against trim code at tt, ss_cold and ff_hot

Quiescent current of a first-integrator inverter against trim code at the three corners' processes,
on transistors with int1 from its schematic parts (``make trim-sweep`` at commit 390dde5).

.. image:: int1_layout.png
   :alt: drawn layout of the first integrator

The drawn first integrator, 166.4 x 185.1 um, from its GDS (``make picture``, committed with
ba4aed7).

Verification
------------

Only SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is listed in
``signoff/pending``. CI (``.ci/run``) runs ``signoff run`` whole on ``signoff/int1.toml`` and then
on ``signoff/watdsm.toml``. These run DRC, LVS and extraction of int1, each row's bench at tt,
ss_cold and ff_hot, the six mismatch samples, the logic's testbench and flow, and the planted faults.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - Planted fault
     - Slip
     - Caught by
   * - layout_ci1_top_plate
     - The top-plate sheet of each Ci1 half column stops at its second unit, so two units a side
       float.
     - int1's LVS
   * - int2_cmfb_swapped
     - The inputs of int2's common-mode transconductor are swapped.
     - int2_cm_stability
   * - summer_a1_cap
     - The summer's a1 capacitors carry cb3's size, so a1 falls from 1.74 to about 0.13 and the loop
       is no longer stable.
     - model_sndr
   * - dsm_ctrl_one_flop_sync
     - The reset is released from the synchroniser's first flop.
     - logic_bench

What CI simulates and its CPU time are given in *Verification* (``doc/verification.rst``).
