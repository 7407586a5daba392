# Lead-off recovery: a ring of the trapezoidal rule

The lead-off testbench runs 3 ms of an open pad charging before it switches to the pad behind 10 kOhm, so its time steps grow to microseconds. With the default trapezoidal rule the first runs at slow read recover_us = 3.15 us with a 100 ns step limit, and out ran 0.4 mV from its held level long after it settled with a 2 us limit. Printed step by step, out alternated by about 3.5 mV between neighbouring time points after the switch, and in1 alternated with it. That is the rule's own ring after a sharp change, not the circuit.

The testbench now integrates with Gear. With a 100 ns step limit Gear shows no ring, out settles smoothly to 0.2003 V, and the 1 mV crossing falls near 0.42 us after the channel closes. The testbench keeps a 1 us step limit and reads the crossing with meas, which interpolates between points and so reads late rather than early. It gives 0.414 us at slow.

The runs were `signoff sim signoff/mazret.toml leadoff --corner slow` and ngspice on copies of its deck with the step limit and the method changed, on 2026-12-21.
