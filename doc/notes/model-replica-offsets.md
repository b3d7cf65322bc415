# Model bench: replica offsets read as one

The replica path's sensitivity is read from three ring points at band 4 and the control current of code 128, with the replica amplifier's input device XA2 shifted by 0, −2 and +2 mV of threshold (`delvto`). The first run of that session at typ_1p20V_27C read 500.080, 495.295 and 495.295 MHz, with vbn at 511.77, 509.22 and 509.22 mV, so the last two points looked alike and the sensitivity to the offset came out as zero.

The cause was ngspice's `compose NAME values ...`, which reads its words as expressions. The list `0 -0.002 0.002` became two values, −0.002 and 0.002, so the session shifted XA2 at its first point and read past the list's end at its third. A small deck of one PMOS showed the same shift of one place.

The bench now writes a negative value in parentheses (`0 (-0.002) 0.002`), and a test checks the written list. With the fix the same points read 497.701, 500.080 and 495.295 MHz, with vbn at 510.49, 511.77 and 509.22 mV: d ln f/d vbn is 3.77 per volt and the ring moves −2.40 per volt of offset at the amplifier's input (hand run of the bench's functions on the model bench's typ_1p20V_27C header and netlist, schematic).
