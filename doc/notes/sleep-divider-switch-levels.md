# Divider switch moved the pulse levels

MPA sits in series with RA, the divider's resistor to vdd (about 65 kOhm at tt), so its on-resistance lowers both pulse levels. We first used W 30 at L 0.5 (304 Ohm at tt) and shortened RA by 0.94 um to match. In the driver testbench at tt the low level of code 0 then came out 0.32 mV under its earlier value at 1.62 V and 0.07 mV over it at 1.98 V, because the switch's resistance follows the supply and RA does not.

MPA is now W 60 (about 150 Ohm at tt) and RA is 0.47 um shorter than before. The levels then moved by at most 0.16 mV at 1.62 V and 0.04 mV at 1.98 V, and every edge time stayed within 0.01 ns of its earlier value.

The figures come from `signoff sim signoff/mazret.toml driver --corner tt` on 2026-12-21, before and after the change.
