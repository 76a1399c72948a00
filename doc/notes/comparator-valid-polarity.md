# comparator: valid came out inverted

After the change to a NOR for the resolved signal, the valid chain kept four inverters after it,
so valid was high during reset and low once the latch had resolved. The comparator bench showed
it as dac_ok = 0: neither dac select rose in phi2d, because valid was low there.

One inverter was removed. valid is now the resolved NOR followed by three inverters, which still
holds it back three gate delays after q or qb has moved, so a select never opens on the previous
decision.
