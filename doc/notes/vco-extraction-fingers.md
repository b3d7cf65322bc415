# Drawn ring: extracted fingers and simulation time

The sign-off's extraction of the drawn ring (`signoff extract signoff/vco.toml vco`, capacitance only) writes every finger of a transistor as a device of its own: 556 MOSFETs against the schematic's 219 devices, where a multi-finger transistor is one device with ng. Every bench that holds the ring simulates them all. On the extracted netlist the model bench at typ_1p20V_27C took 13.68 CPU-minutes against 5.01 on the schematic (ring decks 7.63 against 2.53, impulse sensitivity 3.17 against 0.95; the extracted run beside four other runs, the schematic run alone), and the oscillator bench at slow_1p14V_125C and 125 C took 4.73.

Fingers on the same four nets with the same width, length, junction areas and perimeters are parallel copies of one device, and the kit's model multiplies a device by m exactly. layout/parallel.py therefore writes the extraction again with each such set as one device with m set to its count, after turning every finger to one drain and source order. The row's end fingers carry a larger junction than the inner ones, so they stay apart. The 556 MOSFETs become 260 devices, and the ring bench's deck (`make ring`, slow_1p14V_125C at 125 C, band 7 and code 255) reads 665.06 MHz on both netlists, in 21.3 against 27.6 CPU-s. The models configuration takes this netlist through its vco cell's `extracted` key. The vco configuration keeps the sign-off's own netlist, since `signoff extract` refuses a configuration whose `extracted` file does not exist yet, and it is this extraction that makes that file.

Merging every parallel finger into one device with ng and summed junctions, as the schematic draws them, was tried and not kept. It left 222 devices, but the ring bench read 712.16 MHz against 665.06. At one operating point the replica amplifier's input (sixteen fingers) carried the same drain current either way, while its gate-to-drain admittance at 1 GHz was 28% lower with ng than with sixteen devices, so the two forms are not the same device to the model.
