# inv: floating gates have no operating point

Without any preset the gate nodes gn and gp connect only to capacitors and off switches. The
operating point failed (all node voltages NaN) and the transient could not start.

Cause: no DC path defines a floating gate.

Fix: the reset preset (see inv-reset-trip-point) gives every gate a DC value while int_rst is high,
and every bench takes its operating point in reset. The ac benches, which need the integrating
configuration, give the gates 10 MOhm paths to a source that follows the virtual ground (so they
carry no ac) and state it in the deck.
