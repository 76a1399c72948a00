# inv: gate preset alone left the trip point undefined

The first reset preset tied gn to vgnr and gp to vgpr while Ci was shorted. In reset the output then
sat at 0.77 V instead of VDD/2, and after release the integrator started with a 170 mV common-mode
error that the refresh took tens of cycles to remove.

Cause: with both gates forced, the inverter's input no longer reaches its gates, so nothing sets the
shorted input and output; they float to wherever the two halves' currents balance.

Fix: reset also ties the input (virtual ground) to VCM, so the gate caps are charged to exactly
vgnr - VCM and vgpr - VCM. The small imbalance of a preset inverter then flows into VCM, which
holds it with its reset booster.
