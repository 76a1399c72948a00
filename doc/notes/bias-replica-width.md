# Bias: narrow NMOS replica

A quarter-size NMOS replica (2 um fingers at 2 uA) set vgnr 20 to 50 mV away from the value that
gives 8 uA in an int1 inverter, so the inverter carried 1.4 to 1.8 times its target. In SG13G2's
lv NMOS model the gate voltage at equal current density keeps falling with finger width well past
8 um (0.5 um/0.5 um diode at 1 uA/um: 0.309 V; 2 um: 0.303 V; 8 um: 0.280 V; 16 um: 0.263 V).
The lv PMOS moves by less than 1 mV from 6 um to 8 um.

Fix: the NMOS replica copies one int1 half exactly (8 um input and cascode, 6 um plus 2 um starving
devices) at 8 uA. The PMOS replica uses one 8 um finger of each int1 PMOS at 2.67 uA. Replicas and
the devices they bias must share finger width and length, not only W/L.
