# Bias: NMOS mirrors in weak inversion

The first trim mirror took its gate from the beta multiplier's NMOS diode (1 um/2 um units in weak
inversion). Its output, at 0.68 V drain, carried 1.59 uA against the reference's 1.14 uA. The lv
NMOS model has a strong drain dependence at low current even at L = 2 um (10 um/2 um at 1 uA: +34 %
from 0.2 V to 0.8 V of drain; 0.3 um/8 um: +2.5 % over 0.3 V), while the lv PMOS moves 1 to 2 %.

Fix: every ratio that sets a current is a PMOS mirror from the reference's PMOS diode (both trim
mirrors, the line feeds). The NMOS side is one stacked-diode cascode mirror, so each cascoded sink
copies the diode's drain voltage. Residual In - Ip imbalance of an int1 inverter: 1 % at tt, after
taking 2 units off the NMOS replica feed for the replica's lower input drain voltage.
