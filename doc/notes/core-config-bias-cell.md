# Core rows judged on a schematic bias cell

The first CI run with the drawn core failed signoff/core.toml. Its testbenches took the buffer's bias from the schematic bias cell, listed in the configuration without a layout, and a configuration of kind analog holds a row only on extracted netlists. Both rows were then reported as met on the schematic and failed.

The core testbenches now sink the buffer's 10 uA at ib from a bench current with 10 MOhm beside it, as the chip's bias generator is modelled at the top. The core rows are met on the extraction alone.

The same run took 125 CPU minutes in all, over the 2 hours we allow CI. The scan testbench clocked 8 cycles after each pin change, where the controller needs 5, and now clocks 6, which cut its run at tt from 781 s to 646 s with the same figure.

The failure came from `.ci/run` in a fresh clone of commit ee6bd9f on 2026-12-20, and the scan timing from `signoff sim` of both bursts at tt on the same day.
