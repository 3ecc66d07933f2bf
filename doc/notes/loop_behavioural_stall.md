# Behavioural loop stalled at the second reference edge

The closed loop built from the behavioural blocks (B-source ring, XSPICE pulse generator, samplers and dividers) stopped advancing at 6.016 ns, the second reference edge after the first pulse, in two runs: once with "timestep too small" and once with the step shrinking without end. Before that it needed about 25 Newton iterations a step, because every ring crossing toggles an analog-to-digital bridge inside the behavioural samplers and dividers. The cause of the stall was not isolated. The same bench with the transistor blocks passes that edge and runs at about 5 iterations a step, so the behavioural stage was dropped and the study went on with transistor blocks.
