# Sleep testbench past the time-out

The first sleep testbench loaded pad 3 from reset, slept with the clock stopped, clocked 25 cycles asleep and woke with 48 more. The controller counts its wake clocks after reset as well as after sleep, so the deck clocked 121 cycles, and at tt it had not finished when signoff stopped it after 30 minutes. The same deck cut to its first 2.9 us (48 cycles and the load of pad 3) took 785 s, about 16 s a cycle, while 5 us asleep with the clock stopped added only 53 s.

The testbench now starts asleep from reset, so the wake count runs once. The clock is stopped until 3 us, runs 6 cycles asleep and restarts 20 ns after the release of sleep for 44 cycles, which cover the wake count and the load of pad 3. The level that pad 3 holds at out is read at the end, 1.2 us after the last clock, and wake-up is measured against it. The entry into sleep from a running channel is not in this run.

The timings come from `signoff sim signoff/mazret.toml sleep` at tt, slow and fast and from `rusage all` on cut copies of its first deck at tt, on 2026-12-21. The new deck took 14.3 minutes at tt, 13.7 at slow and 13.6 at fast.
