# Loop at ff_cold stopped on a collapsed step

At ff_cold the loop bench stopped on "Timestep too small" in its sign-off runs, first at 34 ps during the start from uic (in the closed loop once and in the run before the first pulse once), and later, with the start fixed, at 10.16 ns in the closed loop. The run before the first pulse has no d_cosim in it and failed in the same way, and the 10.16 ns stop repeated exactly on every rerun of the saved deck, so the cause is the step control, not the start of the cosimulation as first suspected. At 10.16 ns ngspice warned of a singular matrix at the internal drain node of a coarse varactor, just after a pulse.

Two changes fixed both. The logic supply source carries breakpoints every half step over the first 200 ps, which holds the step down at the kicked start only. A run that stops on a collapsed step is run once more at half the step. The saved ff_cold deck passed 10.16 ns at half the step, and the bench then locked at ff_cold (signoff sim, loop, ff_cold: locked 1, settle 8.0 ns, 1.16 mW). The rerun doubles the closed loop's cost at ff_cold, to about 22 CPU minutes.
