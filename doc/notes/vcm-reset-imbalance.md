# VCM: drag from int1 in reset

In reset each int1 inverter has its gates preset to vgnr and vgpr and its input and output tied to
VCM, so the difference between its NMOS and PMOS half currents flows into VCM. The 600 kOhm divider
is a 150 kOhm source: during bias start-up the halves come up at different rates and VCM went to
0.03 V in one design step and 0.92 V in another, then took 8 to 10 us to return within 1 %. In
steady state 1 % imbalance of the two int1 inverters alone moves VCM by about 20 mV.

Fix: while the integrators are in reset (pin rst), a second divider of 2 x 30 kOhm holds VCM
(about 20 uA, only during reset). Outside reset VCM is the 600 kOhm divider alone. VCM now settles
within 1 % in 2.9 us (tt) to 3.5 us (ff_hot) from en or the supply ramp.

Later, with everything clocked, VCM sat 3.4 mV below VDD/2 outside reset (the cm bench at tt), and
the integrators' output common mode, which the charge bridges bring to the trip point and so to VCM,
ended 5 mV from VDD/2, on the edge of the common-mode rows. The switched loads draw about 23 nA on
average, and the comparator's kickback, dumped into VCM at each summer reset, adds about 0.1 uA in the
whole modulator. The divider is now 2 x 30 kOhm all the time (20 uA, 24 uW at 1.2 V, within the power
limit); the booster and its rst pin are gone.

Later the summer's resets moved to a node of their own, which takes the kickback off VCM. The boost
came back with it, 20 uA in reset only, beside a main divider of 10 uA (*VCM: the summer's resets on a
node of their own*).
