# Driver bias lines after a wake-up

The injection driver runs on two bias lines. idrv carries the 5 uA of MN3 in the bias cell through the PMOS diode MPD and sets the gates of the PMOS legs. nbias carries the copy that MPR makes into the NMOS diode MND and sets the NMOS legs. Each line holds a large MIM capacitor against the switching kicks (CPB, 7.2 pF on idrv, and CNB, 12.8 pF on nbias, from the note "Injection driver: binning, leakage and switching kicks"), and the gate oxide of the legs adds up to about 7 pF on idrv and 3 pF on nbias. In sleep MPV pulls idrv to vdd and MNN pulls nbias to vss, so neither line draws current.

## How the self-test failed after a wake-up

When sleep is released, pd falls at once and channel 8 closes 1.54 us later. Both lines then had to travel from their rails on 5 uA alone, and one after the other, because MPR conducts only once idrv is a threshold below vdd. idrv fell at about 0.47 V/us, and nbias started late and rose at about 0.35 V/us. While nbias was low the NMOS legs could not pull the ramp node down, so the low level at in8 sat high and the falling edges never reached it. While idrv was high the rising edges came out slow.

A scratch copy of the test_wake testbench with the two lines saved (slow corner, 1.62 V, 2026-12-21) shows it at the close of channel 8:

| line | at the close (V) | 3.9 us after the release (V) | its level (V) |
|---|---|---|---|
| idrv | 0.929 | 0.885 | 0.885 |
| nbias | 0.047 | 0.683 | 0.686 |

## Start pulse

A short pull on idrv at the release now replaces the slow travel. A timer node is charged to vdd asleep. At the release MNT drains it, and while it is still high MNK and MNA pull idrv far below its level, to 0.07 to 0.14 V. MPD and MPR then conduct about a milliampere, so nbias is driven above its level too. After the pulse idrv comes back up and nbias falls back, which is the direction in which their diodes MPD and MND carry a large current, so each line settles with its own small-signal time constant (about 0.2 us) and no longer slews on 5 uA.

| device | size (um) | net | reason |
|---|---|---|---|
| MPT | pfet_01v8, W 1, L 0.5 | timer to vdd, gate awake | charges the timer asleep. L 0.5 against leakage at fast. |
| CT | cap_mim_m3_1, 15 by 15 | timer to vss | 0.45 pF |
| MNT | nfet_01v8, W 0.42, L 4 | timer to vss, gate awake | drains the timer below 0.5 V in 62 ns at slow and 1.62 V, and 43 ns at fast and 1.98 V. |
| MNK | nfet_01v8, W 10, L 0.15 | idrv to pull_mid, gate timer | pulls idrv low while the timer is high. A W of 4 left nbias only 3 mV above its level at slow. |
| MNA | nfet_01v8, W 10, L 0.15 | pull_mid to vss, gate awake | off asleep, so the pull never fights MPV. |

The devices sit in the bias cell beside MPV, and every port is unchanged. Awake, the timer sits at vss, so MNK is off and only its drain junction and a few picoamps of leakage reach idrv. Asleep, MNA is off with MNK's source one threshold below vdd. Neither state draws static current. A pulse shorter than planned only leaves the lines less far past their levels, and a longer one only holds idrv low longer, so the timer's spread over the corners is harmless. The price is a supply current peak of 2.1 mA for about 50 ns at the release (0.42 mA before), which the 0.5 Ohm supply source turns into about 1 mV.

The timer figures come from scratch block runs of bias, the driver and the extracted core at each corner and both supplies (2026-12-21). The supply peak comes from the scratch copy of test_wake above.

## Results

test_wake holds test_en high through a sleep from time zero, releases it with edge code 0 and tp at 1.8 MHz, sleeps again for 1 us with edge code 2 set, and releases it again. It reads the first four rising and four falling edges at in8 after each close of channel 8, between the levels held before the last two of them, and prints the worst deviation from 100 or 25 ns. An edge that does not cross both its 10 and 90 percent levels inside its half period counts as 1000 percent. The figures come from `signoff sim signoff/mazret.toml test_wake --corner C` at tt, slow and fast, 2026-12-21.

| corner, supply | before (%) | now (%) | release to the first edge of a run inside 20%, before and now (us) |
|---|---|---|---|
| tt, 1.62 V | 1000 | 9.49 | 2.78, 1.67 |
| tt, 1.98 V | 1000 | 7.99 | 2.78, 1.67 |
| slow, 1.62 V | 1000 | 2.60 | none of the eight, 1.67 |
| slow, 1.98 V | 1000 | 15.12 | 3.33, 1.67 |
| fast, 1.62 V | 1000 | 16.88 | 2.22, 1.67 |
| fast, 1.98 V | 1000 | 6.95 | 2.22, 1.67 |

What is left is the driver's own steady error at that corner and supply. The first edge after the close now differs from the seventh by at most 0.37% of the code (fast, 1.62 V, code 0: 16.88 against 16.51%).

What the change left alone, each from `signoff sim signoff/mazret.toml BENCH --corner C` on 2026-12-21 before and after it, at tt, slow and fast unless a corner is named:
- The driver rows (driver testbench) moved by at most 0.002 ns at every corner and both supplies.
- edge_100, edge_50 and edge_25 (settle testbench) moved by at most 0.01 ns, and settle did not move.
- levels read 0.99 and 1.47 mV at tt (as before), 1.30 and 1.86 mV at slow and 0.62 and 1.03 mV at fast (as in the CI run of 2026-12-21).
- wake (wake testbench) did not move, park_entry moved by at most 0.00002 us and out_sleep by at most 0.02 mV.
- model, model_50, model_100, model_thd and model_slew at tt read 1.65 mV, 0.20 mV, 0.15 mV, 1.67 dB and 6.98 V/us, as before. The model testbench's kick fit moved by 0.04 uV.
- levels_mismatch, which is open, reads 5.70, 5.54 and 5.70 mV, against 4.26 mV at tt before. The nominal levels did not move, and the new devices are off while the levels are held. They renumber the mismatch draws, so every fixed-seed sample draws other values. At tt the spread of the low level at out rose from 1.05 to 1.66 mV sigma while that at in8 fell from 0.78 to 0.65 mV, so the buffer's offsets are what changed.

The sleep current testbench (gates, with the kit-gate controller) is not in the tree yet, so the sleep current was estimated from a block run. bias and the driver were held asleep with code 0 and tp low, the bias current fed ahead of the meter, and the vdd current averaged from 20 to 40 us of a transient (ngspice with the kit's models, 2026-12-21). It read 278.67 nA before and 278.72 nA after at fast (1.98 V, 85 C), and 1.037 nA before and 1.045 nA after at tt (1.8 V).

## Testbench

- d_cosim's Icarus run cannot be restarted, so an `alterparam` and `reset` stopped the second run ("This VVP simulation has already run and can not be reused"). The two codes are therefore two wake-ups in one run. The first starts from the operating point asleep, which stands for a sleep of any length. The second follows a sleep of 1 us, long enough for MPV and MNN to return the lines to their rails and for MPT to recharge the timer.
- A 1 ns step limit, because at 5 ns the 25 ns edges read up to 0.45% off. A corner takes about 2.3 minutes with its two supplies run side by side.
- signoff runs ngspice in the hs compatibility mode. A scratch copy of the deck run without `set ngbehavior=hsa` in its .spiceinit read the edges up to 2% of the code longer.
