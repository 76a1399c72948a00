# ctrl: comparisons in the ngspice control section

The first dout check in the ctrl bench reported 182 errors in 182 cycles on a waveform that was
correct, and left a file named `vh` in the run folder.

Cause: in a `let` line ngspice takes `>` as output redirection, so `let want = v(v)[n] > vh`
stored the voltage and wrote it to the file `vh` instead of comparing. A second trap was met in the
same bench: `linearize` makes a new current plot, and vectors defined before it are not visible
there by name.

Fix: the control section uses `gt`, `lt`, `eq` and `ne` throughout, with each term of an `&` or `|`
in parentheses, and reaches the other plot through `{$tran_plot}.name`. The bench was then run with
a deliberately wrong copy of the logic (dout transparent instead of registered) and dout_ok fell
to 0 with 104 errors.
