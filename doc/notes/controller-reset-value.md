# Controller closed channel 0 after every reset

With sel = 101 and test_en = 0 held through reset and clk at 25 MHz, the controller raised en0 at the fourth rising edge after rst_n rose, held it for two clocks, then opened it and closed en5. Every selection other than 000 did the same, and with test_en held channel 0 closed before channel 8.

The three synchroniser stages reset to 000. Once the internal reset was released, sampled and previous still held that reset value and agreed with each other, so the sequencer applied 000 (channel 0) before any real sample of the pins had reached it.

A valid bit now travels beside the samples. It resets to 0 with the stages and is shifted in as 1 behind them, so a request counts only once sampled and previous both hold real samples of the pins. The first channel then closes at the seventh rising edge after rst_n, and the controller grows from 84 to 89 cells.

The Icarus reset test in `make check` (benches/ctrl_reset_tb.sv, which the logic testbench also runs) releases reset with each of the eight selections at every edge code and with test_en held. It fails on any enable other than the wanted one, on an unknown output after reset, and on a channel or drive code that is not in place six clocks after the first agreed sample. The old fault is kept as a patch (tests/faults/reset_value_agrees.patch) that the test applies to a copy of the controller, and that copy must fail it. The earlier controller failed 36 of the 40 cases (`make check`, 2026-12-20).
