# Bench: the trim bench kept the old VCM ports

When VCM lost its reset pin (ports now en, out, vdd, vss), the trim bench's own deck still wired five
pins, so ngspice stopped on 'Too many parameters for subcircuit type "vcm"' and the trim row had no
value at any corner. The other benches had been changed with the circuit.

Fix: the trim bench wires VCM as en, vcm, vdd, 0. After it, signoff sim trim gave 0.433 % at tt,
0.728 % at ss_cold and 0.959 % at ff_hot.
