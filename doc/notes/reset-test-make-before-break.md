# Reset test missed a controller without the all-open clock

A controller patched to close the new channel on the same clock that opened the old one (tests/faults/all_open_clock_dropped.patch) passed the reset test with 0 failures. The logic bench failed it 610 times.

The reset test checks break before make on the falling edge, but each case stopped watching 1 ns after the new channel was seen closed. The channel change therefore reached no falling-edge check while the check was on.

Each case now watches past one more falling edge before it stops. The patched controller then fails 32 of the 40 cases and the correct one passes all 40. Both runs were made on 2026-12-21 with iverilog -g2012 and vvp.
