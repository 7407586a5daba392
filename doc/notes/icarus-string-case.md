# Icarus took the first item of a string case

The model's parameter file was read through a `case` on the parameter's name, a `string`. Icarus Verilog 13 compiles this, then at run time prints `VVP ERROR: %cmp/u operand width mismatch` and takes the first item for every name. A file holding `pole_hz 3.75e6` set the model's supply to 3.75 MV, and `a1.8 0.92` set the offset of channel 8 instead of its gain. vvp still exits 0 and the record is complete, so nothing downstream noticed.

The same names compared with `==` in an if/else chain set the right figures, and the model now reads its names that way. A four-line function with two string case items shows the fault on its own.

The signature run now treats any `VVP ERROR`, `FATAL` or `ERROR` in vvp's output as a failed record, because the exit code of vvp says nothing about it.

The figures come from record_tb runs with a hand-written parameter file and from a reduced test module, both under Icarus Verilog 13 (iverilog -g2012) on 2026-12-21.
