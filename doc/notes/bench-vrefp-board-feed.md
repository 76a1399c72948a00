# Bench: VREFP fed as a board feeds it

The benches that drive VREFP (dcmean, cm and settle) feed the pin from the reference source through
10 ohm, with 100 nF at the pin: a reference buffer's output behind an isolation resistor and a ceramic
capacitor beside the package pin. The package itself (bond wire and lead) is not modelled. dcmean
prints vref_droop_mv, the largest fall of the pin below its value at the start of a clock cycle over
the 128 measured cycles.

## The first feed did not charge

The first feed was 100 ohm and 1 uF, a usual reference filter. In settle at tt the operating point at EN
high failed (gmin and source stepping) and fell back to the 10 us pseudo-transient, in which the 1 uF
could not charge through 100 ohm (100 us time constant). The transient then started with VREFP far
below the supply, and t_settle_ns read 127.08 ns (the specification's limit is 90 ns) and
t_settle_1fs_ns 278.27 ns. With 10 ohm and 100 nF (1 us) the pseudo-transient charges the pin in ten
time constants, and settle read 46.40 ns and 43.07 ns (`signoff sim signoff/watdsm.toml settle --corner
tt --samples 0`, schematic). The dcmean and cm operating points converged by gmin stepping at tt, so
their pins were charged with either feed.

## The resistive pin no longer stalls

sim-vrefp-pin.md records runs that stopped when the DAC switches opened with VREFP behind 10 ohm, or
behind 10 to 50 ohm with 10 to 100 pF. No run with the present feed stopped at VREFP. The stops of that
time were most likely the NaN retries of sim-nan-retry.md, which can start at any node, and the pin was
where the failed iterate first showed.

## Droop and the macro's own capacitor

The DAC draws about Cs1 x VREFP = 0.36 pC a side in a cycle. From 100 nF that is about 4 uV. dcmean
read vref_droop_mv between 0.0007 and 0.0016 mV in every run with this feed (hand runs of dcmean's
command at tt, ss_cold and ff_hot, 0 and +0.3 FS, tt mismatch samples 1 to 6, decks of commits 1555460
to 5ba5041, schematic). The feed moved neither the mean nor the power: at tt and 0 FS the deck of
commit 1555460 read 0.00000 FS and 104.07 uW, as the deck of commit 42a1195 did with VREFP on an ideal
source, and mismatch sample 6 read +0.00192 FS with either feed (94.01 uW on commit 42a1195 after its
retry, 93.79 to 94.00 uW on later decks).

The pin moves by microvolts, so the macro carries no decoupling capacitor of its own on VREFP with this
feed. What would decide it is the package: a bond wire and lead of a few nanohenries between the
board's capacitor and the pad would let the DAC's charge bursts ring against the pad capacitance at
gigahertz, and a model of that is still to be made.

The other benches that drive VREFP or the DAC's reference node still use an ideal source or a 1 kohm
resistor from the supply: int1_ac and int2_ac (ac analyses), trim (operating points only) and startup.
