# ---------------------------------------------------------------------------
# flow.py: the logic's OpenROAD flow, its slack and violations
# ---------------------------------------------------------------------------
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from logic import PORTS, interface_misses  # noqa: E402

SCRIPT  = ROOT / "flow" / "run.sh"
DESIGN  = "nevlock_logic"
CORNERS = ("slow", "fast")
COUNTS  = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations",
           "antenna_violations")

FIGURE_LINE = re.compile(r"^figure (\w+)(?: (\w+))? = (\S+)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$")
PORT_LINE   = re.compile(r"^\s*(input|output)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*[;,]")
INSTANCE    = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
PIN         = re.compile(r"\.(\w+)\(([^()]*)\)")
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "L_HI", "L_LO"}
PASSING     = re.compile(r"sg13g2_(buf|dlygate)\w*")


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------- readers
def read_figures(text):
    """The figures.tcl lines as {(name, corner or None): value}, all of them present."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("figure"):
            continue
        match = FIGURE_LINE.match(line.strip())
        if match is None:
            raise FlowError(f"unread figure line: {line!r}")
        name, corner, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"figure {name} is not a number: {value!r}") from None
        if (name, corner) in figures:
            raise FlowError(f"figure {name} {corner or ''} given twice")
        figures[(name, corner)] = number

    needed = [(name, corner) for name in ("setup_slack", "hold_slack") for corner in CORNERS]
    needed += [(name, None) for name in COUNTS + ("cells", "area_um2")]
    missing = [" ".join(filter(None, key)) for key in needed if key not in figures]
    if missing:
        raise FlowError(f"figures missing: {', '.join(missing)}")

    # OpenSTA gives an unconstrained design a slack of 1e30
    for key in needed[:4]:
        if not math.isfinite(figures[key]) or abs(figures[key]) > 1e3:
            raise FlowError(f"{' '.join(key)} of {figures[key]:g} ns is no timed path")
    for key in needed[4:]:
        if figures[key] < 0 or figures[key] != int(figures[key]):
            raise FlowError(f"{key[0]} of {figures[key]:g} is no count")
    return figures


def worst(figures, name):
    """The lower of a figure's slow and fast values, with the corner that gave it."""
    corner = min(CORNERS, key=lambda c: figures[(name, c)])
    return figures[(name, corner)], corner


def route_markers(text):
    """Markers in the detailed router's report; each must carry its box."""
    kinds = [line for line in text.splitlines() if line.strip().startswith("violation type:")]
    boxes = [line for line in text.splitlines() if line.strip().startswith("bbox")]
    if text.strip() and not kinds:
        raise FlowError("route report holds text but no violation")
    if len(boxes) != len(kinds):
        raise FlowError(f"route report has {len(kinds)} violations and {len(boxes)} boxes")
    return len(kinds)


def total_power_mw(text):
    """Total power from report_power, in mW."""
    totals = [POWER_TOTAL.match(line.strip()) for line in text.splitlines()]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise FlowError(f"{len(totals)} power totals in the report, not 1")
    try:
        watts = float(totals[0].group(4))
    except ValueError:
        raise FlowError(f"power total {totals[0].group(4)!r} is not a number") from None
    if not watts > 0:
        raise FlowError(f"power total of {watts:g} W")
    return watts * 1e3


def verilog_ports(text):
    """Bit-level port names of a flat Verilog netlist's module, such as code[3]."""
    names = set()
    for line in text.splitlines():
        match = PORT_LINE.match(line)
        if match is None:
            continue
        _, high, low, name = match.groups()
        if high is None:
            names.add(name)
        else:
            names.update(f"{name}[{bit}]" for bit in range(min(int(high), int(low)), max(int(high), int(low)) + 1))
    return names


def missing_ports(ports):
    """Logic ports that the analog blocks take and the routed logic lacks."""
    missing = []
    for name in (name for names in PORTS.values() for name in names):
        match = re.fullmatch(r"(\D+)(\d+)", name)
        bit = f"{match.group(1)}[{match.group(2)}]" if match else name
        if name not in ports and bit not in ports:
            missing.append(name)
    return sorted(missing)


def port_loads(text, port):
    """Cells that a port's level reaches through buffers and delay cells."""
    loads, outputs = {}, {}
    for cell, name, body in INSTANCE.findall(text):
        for pin, net in PIN.findall(body):
            if pin in OUTPUT_PINS:
                outputs[name] = net.strip()
            else:
                loads.setdefault(net.strip(), []).append((cell, name.strip()))
    found, nets, seen = [], [port], set()
    while nets:
        net = nets.pop()
        if net in seen:
            continue
        seen.add(net)
        for cell, name in loads.get(net, []):
            if PASSING.fullmatch(cell) and name in outputs:
                nets.append(outputs[name])
            else:
                found.append(name)
    return sorted(found)


def tool_errors(logs):
    """Error lines in the flow's logs."""
    found = []
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("[ERROR") or line.startswith("Error"):
                found.append(f"{log.name}: {line.strip()}")
    return found


# ---------------------------------------------------------------- run
def run_flow(workdir):
    log = workdir / "flow.log"
    with open(log, "w") as handle:
        done = subprocess.run(["bash", str(SCRIPT), str(workdir / "work")], stdout=handle,
                              stderr=subprocess.STDOUT, cwd=ROOT)
    if done.returncode != 0:
        raise FlowError(f"the flow ended with exit {done.returncode}, see {log}")
    return workdir / "work"


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"flow.py: {missing} is not set", file=sys.stderr)
        return 2
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        misses = interface_misses(netlist)
        work = run_flow(workdir)
        results = work / "results" / "ihp-sg13g2" / DESIGN / "base"
        reports = work / "reports" / "ihp-sg13g2" / DESIGN / "base"
        logs = sorted((work / "logs" / "ihp-sg13g2" / DESIGN / "base").glob("*.log")) + [work / "figures.log"]
        errors = tool_errors(logs)
        if errors:
            raise FlowError("the flow logged errors: " + "; ".join(errors[:5]))
        figures_text = (work / "figures.log").read_text(errors="replace")
        figures = read_figures(figures_text)
        power = total_power_mw(figures_text)
        markers = route_markers((reports / "5_route_drc.rpt").read_text(errors="replace"))
        routed = (results / "6_final.v").read_text(errors="replace")
        misses += missing_ports(verilog_ports(routed))
        decision = port_loads(routed, "late")
    except (FlowError, OSError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1

    setup, setup_corner = worst(figures, "setup_slack")
    hold, hold_corner = worst(figures, "hold_slack")
    counts = {name: int(figures[(name, None)]) for name in COUNTS}
    violations = markers + sum(counts.values()) + len(misses)

    for name in misses:
        print(f"# port missing: {name}")
    print(f"# the sampler's decision reaches {', '.join(decision) or 'no cell'}")
    for corner in CORNERS:
        print(f"# {corner}: setup slack {figures[('setup_slack', corner)]:.3f} ns, "
              f"hold slack {figures[('hold_slack', corner)]:.3f} ns")
    print(f"# worst setup at {setup_corner}, worst hold at {hold_corner}; route markers {markers}, "
          + ", ".join(f"{name.replace('_', ' ')} {value}" for name, value in counts.items()))
    print("# power at the typical Liberty corner with both clocks at 50 MHz")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    print(f"power_mw = {power:.4f}")
    print(f"area_um2 = {figures[('area_um2', None)]:.1f}")
    print(f"cells = {int(figures[('cells', None)])}")
    print(f"decision_loads = {len(decision)}")
    print(f"cpu_min = {cpu / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
