# Model: int1's trip-point difference entered the agreement with the wrong sign

dcmean's model part takes int1's input offset from the difference of its two trip points (the gain
deck's `trip_diff_mv`, p side less n side) times (Cs1 + Ccm1)/Cs1. In the clean-clone CI run of
commit df86bca the mismatch samples' agree_fs came out larger than their own DC errors: sample 1 read
-0.00337 FS on transistors and +0.00337 FS in the model. Those runs are not judged by
model_agreement (its rows are the corners without mismatch, where the trip difference is 0), so the
row was met.

Cause: the sign. A virtual ground that sits higher on the p side leaves more charge on Cs1p each
cycle, which the loop reads as a more positive input, so the offset adds to the input.

Fix: `offset1_fs = +trip (Cs1 + Ccm1) / Cs1 / FS`. The model means below were recomputed with the model
code from the CI run's own figures (trip difference and capacitors from each run's `int1_gain.log`
and `caps.log`), without running ngspice again:

| sample | trip difference | transistors | model, old sign | model, new sign |
|---|---|---|---|---|
| 1 | -3.064 mV | -0.00337 FS | +0.00337 FS | -0.00337 FS |
| 2 | -2.147 mV | -0.00048 FS | +0.00240 FS | -0.00240 FS |
| 3 | +1.088 mV | -0.00096 FS | -0.00144 FS | +0.00144 FS |
| 4 | -1.519 mV | -0.00144 FS | +0.00192 FS | -0.00192 FS |
| 5 | +0.630 mV | +0.00048 FS | -0.00096 FS | +0.00096 FS |
| 6 | +1.689 mV | +0.00048 FS | -0.00192 FS | +0.00192 FS |

The new sign is nearer in five of six samples. The rest of the difference is mismatch that the model
does not take (the sampling capacitors' ratio, the switches' injection, the comparator), up to
0.0024 FS.

Checked on the corrected bench: `signoff sim signoff/watdsm.toml dcmean -j 2 --corner tt --at
dc_fs=0.0 --samples 2` on commit 8ec3f61 gave sample 1 -0.00337 FS on transistors and -0.00337 FS in
the model (agree_fs 0.00000), sample 2 -0.00048 FS and -0.00240 FS (0.00192), and the nominal run
0.00000 and 0.00000, as the recomputed table above has them.
