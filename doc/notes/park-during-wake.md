# out during the wake count

The wake-up curve of the datasheet (sleep testbench at tt, `signoff sim signoff/mazret.toml sleep
--corner tt`, 2026-12-21) shows out rising from vss to about 0.77 V some 0.2 us after sleep falls,
and holding there until the selected channel closes at 5.5 us. park is still high through that time,
because it stays high through the two synchroniser clocks and the 32-clock wake count.

The cause is the strength of the park device against the buffer. pd falls with sleep, so the bias
mirrors and the buffer start at once. Every switch is still open, so the buffer's input is the
floating bus, which sat at about 0.77 V. The follower drives out towards it with its second stage,
which can source about 100 uA, while the park nfet (W 0.42 um, L 4 um) sinks about 12 uA at that
level. out is driven throughout, never floating, but it is not parked.

The out_sleep row first read out only while the sleep pin was high (0.5 to 4 us) and so passed with
0.2 mV. It now reads out over the whole time that park is high, and fails.

Two fixes would hold out near vss until the channel closes, and both change the drawn core:
- a park nfet with an on-resistance below about 300 Ohm (W/L near 30), which holds out within 50 mV
  against the second stage's 100 uA for the wake count, at the cost of that current for 1.4 us;
- a shunt that holds the bus low while park is high, so that the follower itself drives out to vss.

Closing channel 8 while parked is not enough on its own: the driver's divider turns on with pd, so in8 and then out would sit at the low pulse level, 0.25 V at 1.8 V, through the wake count.

The second keeps the buffer's output stage out of contention and also gives the lead-off recovery
a defined bus. Until one of them is drawn, the row stays in signoff/pending.

The model parks out while park is high, so during the wake count it reads vss where the transistors
read the bus level. The logic testbench checks out only while the sleep pin holds the path down.
