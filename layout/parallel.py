# ---------------------------------------------------------------------------
# parallel.py: identical parallel fingers of an extraction as one device
# ---------------------------------------------------------------------------
"""Write an extracted netlist with its identical parallel MOSFETs merged by m.

The extractor writes every finger of a drawn transistor as a device of its
own. Fingers on the same four nets with the same sizes and junctions are one
device with m = their count, which the kit's model multiplies exactly, so the
netlist simulates the same and has about half the devices. Fingers that
differ in any value (the row's end fingers carry a larger junction) stay apart.
"""
import sys
from pathlib import Path

MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def merged(text):
    """The netlist text with identical parallel MOSFETs merged, and the counts before and after."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    devices, order = {}, []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx" or words[5] not in MOSFETS:
            order.append(line)
            continue
        drain, gate, source, body = words[1:5]
        try:
            sizes = dict(word.split("=", 1) for word in words[6:])
        except ValueError:
            raise NetlistError(f"unreadable device line: {line}") from None
        if "m" in sizes or "w" not in sizes or "l" not in sizes:
            raise NetlistError(f"device line without its size or with a multiplier: {line}")

        # one orientation, so that a finger drawn the other way round matches
        if source < drain:
            drain, source = source, drain
            sizes = {SWAPPED.get(key, key): value for key, value in sizes.items()}
        key = (words[5], drain, gate, source, body, tuple(sorted(sizes.items())))
        if key not in devices:
            devices[key] = [words[0], 0]
            order.append(key)
        devices[key][1] += 1

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        name, count = devices[item]
        model, drain, gate, source, body, sizes = item
        values = " ".join(f"{key}={value}" for key, value in sizes)
        out.append(f"{name} {drain} {gate} {source} {body} {model} {values}" + (f" m={count}" if count > 1 else ""))
    before = sum(count for _, count in devices.values())
    if not before:
        raise NetlistError("no MOSFET in the netlist")
    return "\n".join(out) + "\n", before, len(devices)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: parallel.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text, before, after = merged(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"parallel.py: {error}", file=sys.stderr)
        return 1
    target.write_text(f"* {source.name} with identical parallel MOSFETs merged by m, written by layout/parallel.py\n"
                      + text)
    print(f"{source}: {before} MOSFETs as {after} devices in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
