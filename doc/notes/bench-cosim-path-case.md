# Bench: the logic did not run when the project's path had capitals

In a sign-off run from a clean clone under a temporary folder whose name had capitals, every
whole-modulator run simulated without the logic: ngspice lowercases the .model line, so d_cosim asked
Icarus for a lowercased path to dsm_ctrl.vvp ('Unable to open input file'), warned of 0 co-simulator
inputs and outputs, and held int_rst, DOUT and READY at 0. The bench reported 'READY never rose'
after the whole 38.6 us. From /work/main, which has no capitals, the same decks had run.

Fix: the whole-modulator bench copies dsm_ctrl.vvp into its run folder and names it there without a
path, and the command benches fail a run whose log says 'unable to open input file' or
'mismatched XSPICE/co-simulator'. A run from a folder named with capitals then loaded the logic (its
log had neither line after the operating point). benches/ctrl.sp, a plain deck that cannot copy the
file, names it by a lower-case path relative to its run folder (build/signoff/CONFIG/spec/ctrl/CORNER);
`signoff sim signoff/watdsm.toml ctrl --corner tt` then printed the logic's timings. The deck was run
from /work/main only, not from a folder named with capitals.
