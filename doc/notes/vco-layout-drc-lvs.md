# Drawn ring: DRC and LVS failures on the way

The ring is drawn by layout/vco.py from the kit's PCells. These are the failures that the kit's DRC deck and the sign-off's LVS found on the way to a clean layout, and what was changed.

| check | what was found | cause | fix |
|---|---|---|---|
| TGO.e | ThickGateOx spaced 0.32 µm between the holders of neighbouring bank rows | each turned pmosHV brings its own ThickGateOx box | one ThickGateOx box over the bank's column of holders |
| pSD.b | pSD notch of 0.24 µm between PMOS loads 0.6 µm apart | each PCell's pSD ends 0.18 µm past its Activ | one pSD box over each row of loads |
| M1.d, M2.d, M3.d | single-via pads and a short input riser under the minimum area | a via on a 0.16 µm strip leaves little metal | Metal1 patches of 0.21 by 0.5 µm, tie bars at least 0.6 µm long, lower phase tracks |
| V1.c, V1.c1 | Metal1 enclosure of Via1 on the holders' drains and gate pads | pads drawn to 0.005 µm, the rule for the upper vias | pads with 0.01 µm on two sides and 0.05 µm at the ends |
| NW.b, NBL.b | NWell notch and nBuLay spacing between neighbouring banks and the ring's well strip | ntap1 draws its own nBuLay and NWell beyond the bank's well box | NWell and nBuLay boxes from each bank's well tie to its edge and down to the ring's well strip |
| Cnt.c | Activ enclosure of contacts on XM7 of the bank | fingers of 0.285 µm get no contacts from the PCell, and the added ones sat on the strip's middle | contacts centred on the PCell's 0.3 µm contact pads |
| Offgrid | switch and decoder pin coordinates off the 5 nm grid | switch origins at a quarter of the width | origins and pin points snapped to 5 nm |
| M5.b | 0.01 µm Metal5 steps between a bottom plate's link and its via stack | link drawn 0.3 µm either side of the stack's 0.31 µm pad | link as tall as the pad |
| M1.b | 0.17 µm notch under the tail dummies' gate bar | gate bar 0.17 µm above the substrate strip's Metal1 | the gap filled, since every terminal of a dummy is vss |
| M5.e | the bottom plates of each bank's two largest capacitors (rows 0 and 1) 0.235 µm apart over their whole width, in all ten banks | every capacitor sat 0.7 µm above its row's foot, and the cmim PCell's Metal5 plate reaches 0.6 µm past its MIM, so the 3.865 µm capacitor left 0.235 µm to the next row's plate; plates that wide and that long need 0.24 µm | layout/vco.py places each capacitor from the top row down, lower where its plate would come within 0.24 µm of the plate above; the 3.865 µm capacitor now sits 0.695 µm above its foot |
| LVS | the schematic holds ideal elements | XW0 to XW9 and XWR, the estimated wire loads, can't be drawn | taken out of ip/vco.sp, since the layout now draws those wires |
| LVS | one cap_cmim bottom plate more in the layout, on a net of its own | the upper row of control capacitors' Metal5 was 0.8 µm short of the lower row's | the two rows' Metal5 joined |

Every item above but M5.e was found by `signoff run signoff/vco.toml --only drc,lvs`. M5.e was reported by a design-rule run outside this project. The kit's deck, as the sign-off runs it here, reports none of it: its Mn.e check measures each metal against its own wide part, and KLayout's default shielding drops each such pair, since the metal's own edge lies on the edge of its wide part. KLayout's separation check of Metal1 to Metal5 against their parts wider than 0.39 µm, at 0.24 µm over runs of more than 1 µm and without shielding, run by hand on the GDS, found the 10 places before the fix and none after it; with shielding it found none before the fix either.
