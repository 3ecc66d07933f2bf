# Model deck stopped on a time reversal in d_cosim

The first phase-domain deck stopped after seven reference cycles with "time reversal (3.002e-08 -> 3.0009e-08) in Icarus Shim VPI". XSPICE runs the event-driven models inside the iterations of a tentative time point, so the logic had already run at 30.020 ns when ngspice rejected that point and retried at 30.009 ns, which a co-simulator cannot undo. The rejections came from the step control on the ring model's holds and integrators: a hold that jumps by whole ring cycles at a reference edge carried a charge near ngspice's charge tolerance (kq = 1e-15), and the estimated truncation error exceeded it on about one point in a hundred.

Every integrator and hold in model/ring_phase.va now carries kq = 1e-18, so the step control never acts on them. That is exact for them, because their rates are constant between the reference's breakpoints. The code lag, the one state that needs a controlled step, bounds its own step to half its time constant while the deviation from the target exceeds 0.05 fine step. A 1,000-cycle locked run went from 1,149 rejected points to none, and a 20,000-cycle calibration ran without a rejection at tt (typed first-ring figures).
