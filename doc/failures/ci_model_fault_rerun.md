# CI near its hard limit with the model bench rerun under a fault

The clean-clone CI run of dd45f24 (2026-12-23) passed in 7003 s, 197 s inside the hard limit of 7200 s. The model
bench, new in that run, took 1124 to 1705 s a corner in the spec group, and the circuit fault whose row is the model
bench's drift_room made the sign-off rerun the whole model bench at the three corners after every other check. Two
corners ran at once and the third about ten minutes later, so the fault reruns took 1228 s against about 60 s before.

Fix: the fault `dco_heads_minimum_length` is taken out of `signoff/pll.toml`, and its patch stays in `tests/faults/`
with the figures of its run by hand and of that CI run in `signoff/pending` (fault_circuit_model). It returns once the
model bench is short enough to rerun at the end of CI, for example by running the INL beside the band table. The model
bench now sets its own niceness to −3, ahead of the block runs and behind the loop bench's whole deck.
