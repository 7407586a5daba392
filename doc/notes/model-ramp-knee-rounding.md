# Driver ramp stuck at its knee in the model

The model's driver ramp runs linearly until the distance to its rail, 1 - ramp, reaches the knee (tail over edge time), and then approaches the rail exponentially. The rising branch works on 1 - ramp and stores ramp. With the parameters of one tt run (edge 24.63 ns, tail 4.53 ns at code 2), 1 - (1 - knee) came back a few ulp above the knee. The linear step then took it below the knee, the clamp set it to the knee again, and the exponential branch was never reached. The ramp stayed at 0.816 of its swing, so in8 sat 55 mV below its high level and max_error_mv read 56 mV.

The first cut of the model has the same code and was never caught, because its fitted edge and tail happened to round the other way. The rising branch now leaves the linear part once 1 - ramp is within 1e-12 of the knee. The falling branch stores ramp itself and compares it with the knee directly, so it is not affected.

The figures come from `signoff sim` of the model testbench on a scratch configuration at tt on 2026-12-21, and from a probe module that printed in8, bus and the ramp of record_tb under Icarus Verilog 13 on the same day.
