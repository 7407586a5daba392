# The park switch: bias node and release

Two faults of the first drawn park were found in the model testbench and the park testbench.

## A narrow gate switch loosened the bias node

MP8, the switch between ib and MP7's gate, was first W 2 um, L 0.35 um, and with it the model row at tt rose from 1.62 to 1.84 mV. Widening MP8 to W 50 um in a copy of the extraction brought it back to 1.68 mV, so the switch was most of the rise. MP7's gate is the largest capacitor on the ib node (several pF). Behind a few kOhm it no longer holds the node that also biases the tail, so the tail current most likely follows the common-mode kick of each pulse edge more closely, and the fitted follower changed (pole2 from 233 to 196 MHz, the tail lag from 0.34 to 0.17 ns). MP8 is now W 20 um, L 0.5 um, about 300 Ohm at tt. It leaks about 0.5 uA into ib at fast while parked (both figures estimated from single devices).

The first layout also ran the bus 71 um along the gap between the substrate and well rings to MN8, beside the second stage. That added 9 fF of bus wiring, and removing those 9 fF from a copy of the extraction took 0.035 mV off the model row at tt. MN8 now sits under the inp riser, and park makes the long trip instead.

## MP7's return kicked out

While parked MP7's gate sits at vdd. When park falls MP8 joins it to ib, which jumped from 1.22 to 1.62 V at tt, the tail current collapsed and x sagged from 0.41 to 0.36 V. As the bias came back MP7's current returned faster than the first stage lifted x, so out rose to 101, 158 and 28 mV at tt, slow and fast about 0.1 us after park fell, before the channel closed. MP10 and MP11 now lift x by about 1 uA, mirrored from ib, while park is high. MN6 then starts well on, and out moves by at most 9.3, 7.0 and 18 mV. MP10 is off asleep, because ib is at vdd. All the park devices together add 2.5 nA to the core's sleep current at fast.

The figures come from the model testbench (`signoff sim signoff/mazret.toml model --corner tt`), from `tclsh model/model_bench.tcl` run on edited copies of that run's netlist, and from the park testbench on the extracted core with the kit's corner models, 2026-12-21.
