# Two second-stage fingers left open in the buffer layout

LVS of the drawn buffer failed with six nfet_01v8_lvt groups in the layout against four in the schematic, and a layout net holding three nfet gates where the schematic's x holds one. The metal 2 strap that collects the drains of MN6 ended at the out column on metal 3 and missed the last two drain contacts, so two pairs of fingers had floating drains.

The strap now runs to the last drain contact, and the netlists match uniquely.

The failure came from `signoff run` with `--only drc,lvs,pex` on a scratch analog configuration of the drawn buffer, on 2026-12-20.
