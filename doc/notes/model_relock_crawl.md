# Relock lost as the phase crawls away from the pull's unstable point

In the model bench at tt on typed first-ring figures (signoff sim model, tt,
2026-12-20), 334 of the 336 ratio changes that follow the 1 ms ramp from -20
to 110 °C at N = 12 held lock within 92 ns. The change from N = 24 to 14 at
arrival phases 3/8 and 7/8 did not hold. The N = 14 entry was only 1.2 MHz
off, but the ring arrived next to the pull's unstable point, halfway between
the lock points, crawled for about ten cycles with bb_pol constant, and the
8-cycle lock window passed. On the next edges the phase crossed the stage-2
sampling point, bb_pol changed, and the logic took it as a loss of lock.

## Misses of the CI run

The CI run with the fitted pull (signoff sim model at tt, ss_hot and
ff_cold) missed one change at ff_cold in start_bottom (N = 12 to 14 at
phase 1/8), three at ff_cold after the ramp down (N = 20 to 14 at phases 0
and 4/8, N = 22 to 18 at 1/8) and one at tt after the ramp up (N = 22 to 18
at 0/8). The start_bottom and ramp-down runs were repeated alone with the
CI run's fitted parameters, and they missed the same changes. The three
traces that were read (start_bottom and N = 20 to 14 at 0/8 at ff_cold,
and the change at tt) show the same crawl.

Table 1 follows the change from N = 12 to 14 in start_bottom at ff_cold
(pull peak 0.106, slope 0.898, lock point 0.472). The N = 14 entry runs
8.4 MHz fast, 0.034 ring cycle per reference cycle, which the falling part
of the pull balances 0.208 cycle from the lock point. The ring arrived
within about 0.0002 cycle of that balance point. The distance from it grows
by about 1.8 a cycle, so the phase stood still for eight cycles and then ran
to its lock point.

| Edge after the request | Phase (cycles, mod 1) | Phase step less N | locked |
|---|---|---|---|
| 4 to 8 | 0.180 to 0.183 | 0.000 to 0.002 | 0 |
| 9 to 12 | 0.185 to 0.211 | 0.002 to 0.014 | 0 |
| 13 to 15 | 0.236 to 0.363 | 0.025 to 0.081 | 0 |
| 16 | 0.494 | 0.131 | 1 |
| 17 to 18 | 0.508 to 0.509 | 0.014 to 0.001 | 1 |
| 19 on | 0.509, then free-running | 0.034 | 0 |

The stage-2 sampling point at 1/3 cycle was crossed between edges 14 and
15, after the window's last sample, and the synchroniser passed the change
to the detector after lock had risen. The sequencer read it as a loss and
started the offset check, which turned injection off for 3 cycles plus up
to 24 edges, and the interval of 48 cycles ended before the next window.
In the ramp-down change from N = 20 to 14 at phase 0 the window passed at
edge 16, with the phase still 0.25 cycle from the lock point it reached at
edge 20, so there lock was declared too early as well.

## Fix

A loss of lock within 8 cycles of locked rising, without a slip (two
changes of bb_pol or a miss on both count captures since the window
began), now clears locked and returns the sequencer to the lock window
with injection on. Injection never stopped, so the window leaves out its
restart of four edges and counts on from the change. Any later loss, or
one with a slip, starts the offset check as before. The change costs one
flop and 92 generic cells (30,049 cells and 1,838 flops against 29,957
and 1,837, `make rtl`).

With the fix no change was left unlocked at the end of its interval at tt
or ff_cold (signoff sim model, 2026-12-20). Table 2 gives the relock
figures. The first version restarted the lock detector for four edges on
its return to the window, as after a request, and took 20 ns longer.

| Corner | relock_ns | relock_drift_ns | Changes over 100 ns |
|---|---|---|---|
| tt | 92 | 100 | none; N = 22 to 18 at 0/8 after the ramp up, the same crawl, took 100 ns |
| ff_cold | 108 | 128 | N = 12 to 14 at 1/8 in start_bottom (108 ns), and the three ramp-down changes above (about 120 to 128 ns) |

Every other change relocked within 100 ns. The logic bench passed all 30
cases (signoff sim logic, 423 CPU s), and the planted logic_lock_ignores_pol
still failed 10 of them, slip_40mhz among them.

## Limit

A ring that arrives within about 0.0002 cycle of the balance point crawls
for about 12 cycles, because the pull there is weak, and the 8-cycle
window can end only after it has reached its lock point. Such a relock
took 27 to 32 cycles at ff_cold, more than the 100 ns of the relock rows,
and no lock rule can shorten it without declaring lock before the
ring reaches its lock point. Moving the phase off the balance point, for
example by leaving out one pulse, could shorten it. That is neither made
nor tried.

## Later runs at 24 phases with jitter

The model bench now judges every change at 24 arrival phases, and the ring
carries a jitter of 100 fs a ring cycle (datasheet, section 9.1). With the
trial logic of the note on the centring hop, no judged change took longer
than 88 ns at tt, ss_hot or ff_cold (signoff sim model, 2026-12-21). The
slowest, from N = 24 to 18 at phase 13/24 at ff_cold, arrived 0.245 cycle
from lock point a, stood at the unstable point for four edges, moved to
lock point b with one change of bb_pol and locked on the 22nd edge.

Near the unstable point the distance from it grows by 1 + K a pulse, with K
the pull's fall (2.3 to 3.5 at the three corners), across the fall's width
P / K of about 0.045 cycle, and the jitter of one reference cycle at N = 18
is about 0.002 cycle. A ring that arrives closer than that leaves at the
pace the jitter sets, ln(0.045 / 0.002) / ln(1 + K), 2 to 3 edges, which
matches the stand of four edges seen, against the eight of the noiseless
trace above. A finer grid of arrival phases therefore finds much the same
stand, and only the tail of the jitter's distribution lengthens it.
