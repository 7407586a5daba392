# Slew row on a measured slope, not on the fitted one

The planted circuit fault for the model bench narrows both units of the buffer's bias mirror from W 8 to W 0.8. A first version lengthened them from L 4 to L 40 instead. That length lies outside every bin of the kit's nfet_01v8, so ngspice stopped with "could not find a valid modelname" and the bench measured nothing. A slip has to stay inside the device's range to be caught by a figure.

The first slew row held the slower of the fitted slew rates. On the faulty buffer the follower fit has no good answer (12.5 mV rms at tt against 0.36 mV on the clean design) and wanders. It gave 2.1 V/us at tt but 5.6 V/us at slow, just under a 6 V/us limit, with a rising rate of 35 V/us and an output pole of 35 Hz beside it.

The row now holds the slope of out itself, from 25 to 75 percent of the 25 ns steps in the follower testbench, the slower of rise and fall. The clean design gives 6.98, 5.86 and 8.24 V/us at tt, slow and fast, and the faulty one 0.50, 0.30 and 0.74 V/us. The limit is 5 V/us. The faulty design also misses the settle row (160 mV against 1 mV at tt), so the slip is not a design that still meets the specification.

The figures come from `signoff sim` runs of the model bench on scratch configurations, in a copy of the tree with the patch applied and `make cells` run, and from one settle run at tt in that copy.
