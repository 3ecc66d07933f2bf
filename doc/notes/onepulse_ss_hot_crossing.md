# One-pulse analysis stops at ss_hot

The one-pulse response fits a line to the ring's crossings between every
two events (pulses and dropped edges), leaving out the crossings from 0.25
cycle before an event to 0.75 cycle after it, and stops when a segment is
left with no crossing. At ss_hot, band 0, C 1, F 103 (6.0 GHz), the ring
bench's sweep at N = 24 stopped so between events 27 and 28 in the CI run
of 2026-12-20, and the agree bench's 32-pulse sweep at C 1, F 104 between
events 37 and 38 in a run before it. The events are planned two to three
ring cycles apart on the free-running timeline, and the pulses pull the
ring by up to a sixth of a cycle, so two events can land within one cycle
of each other, where no crossing clears both guards.

The step ratio rows at ss_hot and the agreement row at ss_hot are therefore
not measured. The fix is in the planning rather than the analysis: place
each event from the ring's phase as pulled by the events before it (the
response is known to within its peak), or keep every event three cycles
from the next, and let a segment without a clean crossing merge with its
neighbour only where the events on both sides are dropped edges. Until
then the rows stay on the open list.
