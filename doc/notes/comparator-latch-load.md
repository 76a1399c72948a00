# comparator: SR latch loading set an offset that followed the last decision

The first cut drove a NAND SR latch and the valid NAND straight from the StrongARM outputs. At
tt, a +1 mV input that followed a -20 mV decision was decided as -1.

The NAND input gate capacitance depends on the latch state: with q low, the input device on one
side has its channel formed from q to ground, while on the other side the source of the input
device floats. The two StrongARM outputs therefore saw different capacitance while they
discharged together, which acts as an offset of more than 1 mV that changes sign with the
previous decision. The valid NAND added a second, fixed imbalance (top and bottom inputs of a
stack).

Each StrongARM output now drives only an equal 1u/2u inverter, whose input load does not depend
on q, and those inverters feed a NOR SR latch and the valid NOR. A NOR latch never has q and qb
high together, so the dac selects use q and qb directly and still exclude each other. The
comparator bench then decided +-1 mV and +-50 uV correctly at all three corners.
