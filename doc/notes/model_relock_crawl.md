# Relock after a ramp lost as the phase crawls past the polarity sampler

In the model bench at tt (typed first-ring figures, signoff sim model, 2026-12-20), 334 of the 336 ratio changes that follow the 1 ms ramp from -20 to 110 °C at N = 12 held lock within 92 ns. The change from N = 24 to 14 at arrival phases 3/8 and 7/8 (the same arrival relative to the two lock points) did not hold. The ramp from 110 to -20 °C and both cold starts at 25 °C held at every change.

The logic trace of the failing change shows the cause. The N = 14 entry was only 1.2 MHz off after the ramp, but this arrival phase put the ring close to the pull's unstable point, halfway between the lock points, where the pull is weak, and the phase crawls by 0.01 to 0.08 ring cycle per reference cycle for about ten cycles. The 8-cycle lock window passed in that time, because bb_pol stayed constant, and locked rose 17 cycles (68 ns) after the request. On the next edge the crawling phase crossed the stage-2 sampling point a third of a cycle from the lock point, bb_pol changed, and the logic took it as a loss of lock. The offset check that followed saw no rotation in 24 edges and left F as it was, and the next request came before a new lock window could end. Lock was therefore detected within the limit but not held, and the relock row fails for these two cases.

The pull used here is typed (slope 0.5 at lock, peak 0.08, falling linearly to zero at a quarter cycle), so the speed of the crawl near the unstable point is a guess until the ring bench's one-pulse response is fitted. Two changes in the logic would close the case if the fitted pull shows the same crawl: hold the lock window until bb_pol has been constant for the window and the count has been exact since the first pulse, or start the window only once the phase error at the samplers has stopped moving (the sampler pair can tell a crawl from lock by the sector it reads). Neither is made here, because the logic is not this bench's to change.
