# Loop step collapsed at the third reference ramp

With every block on transistors and the code lines decoupled at the banks, the closed loop at tt stopped advancing at 10.105 ns, the end of the rise ramp of the third reference edge. The time step fell below 0.1 ps and stayed there for 139 accepted points before the run was stopped. The two earlier reference edges passed, and no node in the saved set moved fast at that instant. The loop deck now sets rshunt=1e9, as the oscillator bench does for its static nodes, and the same deck then ran past that edge at 3.7 Newton iterations a step. The cause inside the matrix was not isolated.

With rshunt the first sampler clock edge comes about 10 ps later after the reference edge than without it, while the ring period is unchanged. The run before the first pulse and the closed loop therefore use the same options, or the start phase misses by that much.
