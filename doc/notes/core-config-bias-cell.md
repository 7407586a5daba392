# Core rows judged on a schematic bias cell

The first CI run with the drawn core failed signoff/core.toml. Its testbenches took the buffer's bias from the schematic bias cell, listed in the configuration without a layout, and a configuration of kind analog holds a row only on extracted netlists. Both rows were then reported as met on the schematic and failed.

The core testbenches now sink the buffer's 10 uA at ib from a bench current with 10 MOhm beside it, as the chip's bias generator is modelled at the top. The core rows are met on the extraction alone.

The same run took 125 CPU minutes in all, over the 2 CPU hours that CI aims at. The scan testbench clocked 8 cycles after each pin change, where the controller needs 5, and now clocks 6, which cut its run at tt from 781 s to 646 s with the same figure. The leak and settle testbenches got the same shorter bursts and the ESD strikes end at 200 ns, and the next three CI runs took 124, 123 and 119 CPU minutes. Run alone, scan and settle take 646 s and about 520 s at tt, and in CI, with eight simulations at once, 850 s and 730 s, so sharing the machine costs each of them about a third more CPU time. KLU in place of ngspice's default solver made scan and settle slower (both past 700 s at tt when they were stopped).

The failure came from `.ci/run` in a fresh clone of commit ee6bd9f on 2026-12-20. The later CI runs were on commits fce672b, 89d1408 and 812295f, and the single timings come from `signoff sim` at tt on 2026-12-20 and 2026-12-21.
