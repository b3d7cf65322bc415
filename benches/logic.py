# ---------------------------------------------------------------------------
# logic.py: logic bench around the plant, and the reset test
# ---------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from test_logic import SOURCES, run_bench  # noqa: E402

RESET_BENCH = ROOT / "tests" / "rtl" / "nevlock_logic_reset_tb.sv"

# ports that the logic drives or reads, by the block that carries them
PORTS = {
    "idac":     [f"code{k}" for k in range(8)] + [f"sub{k}" for k in range(8)],
    "vco":      [f"band{k}" for k in range(3)],
    "divider":  [f"ndiv{k}" for k in range(4)] + ["div_main"],
    "pump":     ["acq"],
    "sampler":  ["late"],
    "detector": ["in_window"],
    "refbuf":   ["clk_logic"],
}


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- interface
def subcircuit_ports(netlist):
    """Ports of every .subckt in a netlist, with continuation lines joined."""
    text = Path(netlist).read_text(errors="replace")
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [w.lower() for w in words[2:] if "=" not in w]
    return ports


def interface_misses(netlist):
    """Logic ports that the netlist's blocks lack, as 'block.port' names."""
    ports = subcircuit_ports(netlist)
    misses = []
    for block, names in PORTS.items():
        if block not in ports:
            misses.append(f"{block} (no subcircuit)")
            continue
        misses += [f"{block}.{name}" for name in names if name not in ports[block]]
    return misses


# ---------------------------------------------------------------- reset test
def reset_unknowns(workdir):
    binary = workdir / "reset.vvp"
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in SOURCES] + [str(RESET_BENCH)]
    build = subprocess.run(["iverilog", "-g2012", "-s", "nevlock_logic_reset_tb", "-o", str(binary), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"reset test build failed:\n{build.stderr[-2000:]}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=workdir)
    (workdir / "reset.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    checks = re.findall(r"^reset checks = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1 or len(checks) != 1 or int(checks[0]) == 0:
        raise BenchError(f"reset test gave no result (exit {run.returncode}), see reset.log")
    return int(found[0]), int(checks[0])


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"logic.py: {missing} is not set", file=sys.stderr)
        return 2
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        misses = interface_misses(netlist)
        report = workdir / "cases.txt"
        report.unlink(missing_ok=True)
        passed, failed = run_bench(workdir / "logic", extra_env={"LOGIC_REPORT": str(report)}, log="run.log")
        if not passed and not failed:
            raise BenchError("the logic bench ran no case")
        unknowns, checks = reset_unknowns(workdir)
    except (BenchError, OSError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1

    for name in failed:
        print(f"# failed case: {name}")
    for name in misses:
        print(f"# port missing from the netlist: {name}")
    if report.is_file():
        for line in report.read_text().splitlines():
            print(f"# {line}")
    print(f"# {len(passed) + len(failed)} cases, interface check against {len(PORTS)} blocks, "
          f"{checks} reset checks")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cases = {len(passed) + len(failed)}")
    print(f"failures = {len(failed) + (1 if misses else 0)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_min = {cpu / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
