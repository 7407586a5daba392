# Switch devices and cells placed off their intended origin

The first drawing of tswitch came out of extraction with most device terminals on one net, and the first mux9 failed LVS with each input port joined to no device (59 nets in the layout against 39 in the schematic).

Two placement faults caused it:

- `magic::gencell` and `getcell` both put the lower-left corner of a cell's bounding box at the box, not the cell's origin, so the nine switches sat 4.6 um above their port labels in mux9. Devices and switches are now made with `magic::gencell_makecell` and placed with `getcell ... child 0 0`.
- The kit's MOS generator centres a device on its origin only when it has gate contacts at both ends. With the gate contact on one side alone, which lets the source and drain strips of the nfets run straight up to the pfets, the channel is shifted by about 0.16 um, so the hand-placed vias missed the strips. Devices are now placed by the lower end of their channel.

After these fixes the mux alone and then the whole core pass DRC (KLayout and Magic) and LVS.

The failures were shown by a Magic extraction of tswitch and by `signoff run --only drc,lvs` on a scratch configuration of mux9 alone, on 2026-12-20.
