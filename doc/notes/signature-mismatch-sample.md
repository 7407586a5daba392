# Signature run stopped at a mismatch sample

The first `make signature` run stopped after the corners. The params step of fixed-seed mismatch sample 3 at tt exited with "the ramp branch is not monotonic at 0.150072616", while samples 1, 2 and 4 and the corners passed.

The transfer fit reads each channel's input at the pad node, behind 1 kOhm, and starts the rising branch at 1 us, where the source ramp turns. The pad node lags the source, so in channel 8 of that sample it was still falling at the first two points after 1 us (0.150086 V at 1.000 us, 0.150073 V at 1.002 us). The model testbench now starts the rising branch at the lowest input between 1 and 3 us, in place of the fixed 1 us. The next `make signature` run (2026-12-21, four mismatch samples) passed every sample, and doc/signature.md holds its figures.

Note that `signoff sim` exits 0 when a run fails and only says so in its output, so the signature run reads that output and stops on a failed run. `--samples N` runs the N mismatch samples without the nominal corner, so the corners are a run of their own.

The figures come from `signoff sim sig/sig.toml params --corner tt --samples 4` runs on 2026-12-21.
