# Flow's final report stopped on a per-corner slack command

The controller's flow runs the stock OpenROAD flow with CORNERS = slow fast. Its own finish report gives one worst slack over both corners, so a step after the final report writes each corner's slack on its own. The first version called `report_worst_slack -max -corner slow`, and the final report stopped with STA-0562 after routing had finished cleanly.

The installed OpenROAD times corners as scenes. `report_worst_slack` takes no corner there, and the option is refused.

The step now writes `report_checks -path_delay min_max -scenes CORNER -format end` for each corner into reports/.../6_corner_slack.rpt. Each path group (clk and asynchronous, setup and hold) gives one worst endpoint, and the flow bench takes the smallest slack of a corner over all of them. A corner with no setup table or no hold table fails the bench.

With a hold margin of 0.1 ns the fast corner closed at 0.104 ns of hold slack, just over the margin. The ff Liberty nearest the fast corner is at 1.95 V, below its 1.98 V, so the margin is now 0.2 ns.

The SDC first set its 0.25 ns clock uncertainty for hold as well as setup. Hold repair then added 59 buffers against jitter that a path launched and captured on the same edge never sees. The uncertainty now applies to setup alone, and the flow adds 25 buffers. The routed controller has 138 cells besides fill and taps, with 0 routing violations and worst slacks of 0.669 ns (slow, hold) and 0.210 ns (fast, hold). These runs were made on 2026-12-21 with `signoff sim` of the flow bench, about 3 minutes and 4 CPU minutes each.
