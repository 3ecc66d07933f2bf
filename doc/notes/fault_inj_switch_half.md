# Planted fault: half-size injection switch

tests/faults/inj_switch_half.patch gives the main injection switch the
dummies' 24 fins instead of 48, a slip that a netlist edit of the dummies
could make. The pull of each pulse shrinks with the switch, so the lock
range narrows, and the model takes that up through the pull it fits to the
one-pulse response of the same bench.

The patch was applied to a copy of the tree and the model bench run once at
tt (signoff sim model, tt, 2026-12-20, schematic, outside CI). Table 1
compares it with the same bench on the design.

| Figure | Design | Half-size switch |
|--------|--------|------------------|
| relock_ns, worst of 336 changes | 96 | not printed, 4 changes not held |
| relock_drift_ns, after the N = 12 ramps | 92 | not printed, 9 changes not held |
| cal_errors | 0 | 0 |
| slips_n12 / slips_n24 | 0 / 0 | 0 / 0 |
| CPU (s) | 796 | 809 |

The relock and relock_drift rows fail with the fault, so the model bench
catches it. The fault is not a [[fault]] entry of the sign-off yet, because
signoff reruns a fault's bench at every corner, which adds about 40 CPU
minutes to a CI run that is already over its 200, and it stays on the open
list until the model bench is cheaper.
