# Pull slope read over the response's bend

The agree bench's first run at tt (signoff sim agree, tt, 2026-12-20) gave
a settling error of 122%. The transistor phase step of 1/8 ring cycle left
0.0098 cycle after its first pulse and 0.00004 after its second, while the
model left 0.0218 and 0.0038. Two causes were found.

The model's times ran from the reference edge at which its step was set,
3 ns before the first pulse that met it, while the transistors' ran from
that pulse. Both now run from the first pulse after the step.

The pull's slope at lock was the least-squares line through the response
points within 0.1 cycle of a lock point, and it read 0.846, where the
points within 0.05 cycle give 0.889 (one-pulse response at band 2, C 5,
F 118, tt, 32 pulses). The slope is now read within 0.05 cycle.

The same response shows that the pull is not symmetric about the lock
point: the largest delay is 0.167 cycle and the largest advance 0.090. A
reference step that comes late meets the delaying side, which takes back
0.115 cycle at 1/8 cycle of error, against 0.111 for the model's symmetric
pull with the mean peak of 0.128. The model keeps one peak, so a step of
the other sign, or a relock that arrives on the advancing side, is pulled
harder in the model than on transistors. Two peaks, one a side, are the
next change to the model's pull.
