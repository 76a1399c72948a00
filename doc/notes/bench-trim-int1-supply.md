# Bench: the trim row read int1's whole supply

After the integrating CMFB went into int1 (int1-cm-integrating-paths.md), the trim bench read
iq_err_pct = 8.16 % at tt (0.43 % before) and 8.61 % at ff_hot, with iq_per_imon at 25.8 where the
design is 24. The bench took the quiescent current as half of int1's supply current in reset. That
supply now also feeds the CMFB transconductor, whose tail (xo3 on vbns) drew 1.22 uA at tt in the
operating point (0.25 uA in its design comment). Half of it is 0.61 uA, 7.6 % of 8 uA. The inverters'
own current had not moved: 8.035 uA in each PMOS stack at tt, code 8.

The reset operating point still stands for operation. In a clocked scratch run at tt (the startup
bench's copy b, clocked from 3.5 us, reset released at 4 us), the two inverters' stacks averaged
8.02 and 8.21 uA from 8.5 to 9.5 us with the DAC alternating, and vcf settled at 0.606 V. The reset
operating point gave 8.035 uA.

Fix: the bench reads each first-integrator inverter's own stack current (the PMOS starving device
of xip and xin) and judges the one farther from the target. It still prints int1's whole supply as
int1_ua. After the fix (and the replica change in bias-startup-after-cmfb.md), signoff sim trim gave
0.433 % at tt, 0.726 % at ss_cold and 0.958 % at ff_hot, with iq_per_imon 23.93 to 24.03.

The bench names devices inside int1 and inv (xi.xip.xps). A renamed device or an extracted netlist
with other names makes ngspice stop on the missing vector, and the row fails.
