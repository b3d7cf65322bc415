# ---------------------------------------------------------------------------
# acquire_long.py: long acquisition runs of the settling deck
# ---------------------------------------------------------------------------
import argparse
import json
import math
import resource
import shutil
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from cosim import CosimError  # noqa: E402
from lib.cores import CoresError, bench_workers  # noqa: E402
from measure import MeasureError, edges, lock, wave  # noqa: E402

# ---------------------------------------------------------------- run plan
F_REF        = loop.F_REF
LOCK_CYCLES  = 64
CODE_DELAY   = 5e-9
CHUNK_CYCLES = 50
MAX_WORKERS  = 2
SAVED        = (["v(xpll.ref_t)", "v(div_main)", "v(clk_logic)", "v(in_window)"]
                + [f"v(code{k})" for k in range(8)] + [f"v(sub{k})" for k in range(8)])
RUN_KEYS     = ("start", "stop", "vdd", "lock_code", "start_code", "n_div", "band", "cycles", "data")


# ---------------------------------------------------------------- readers
def window_runs(time, clock_signal, flag, vdd, after):
    """in_window read at each clk_logic rise after a given time, and its runs of consecutive highs.

    The margin is the shortest time from a clock edge to an in_window
    crossing, so that a read that lands on a transition can be seen.
    """
    half = vdd / 2
    clocks = edges.crossings(time, clock_signal, half, "rise")
    clocks = clocks[clocks > after]
    if len(clocks) < 2:
        raise MeasureError(f"{len(clocks)} clk_logic rises after {after:.4e} s, at least 2 are needed")
    changes = np.concatenate([edges.crossings(time, flag, half, "rise"), edges.crossings(time, flag, half, "fall")])
    flags = (np.interp(clocks, time, np.asarray(flag, dtype=float)) > half).astype(int)
    lengths = []
    count = 0
    for value in flags:
        if value:
            count += 1
        elif count:
            lengths.append(count)
            count = 0
    if count:
        lengths.append(count)
    margin = float(np.min(np.abs(changes[:, None] - clocks[None, :]))) if len(changes) else math.inf
    return {"clocks": clocks, "flags": flags, "longest": max(lengths, default=0),
            "locks": sum(1 for length in lengths if length >= LOCK_CYCLES), "runs": lengths, "margin": margin}


def late_hunt(codes):
    """Mean, lowest and highest code over the last half of the reads."""
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or len(values) < 4:
        raise MeasureError("at least four codes in one sequence are needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite code")
    half = values[len(values) // 2:]
    return {"mean": float(np.mean(half)), "low": float(np.min(half)), "high": float(np.max(half)),
            "reads": len(half)}


def load_run(folder, data=None):
    """The run's own figures and its waveform table."""
    folder = Path(folder)
    path = folder / "run.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        run = json.loads(path.read_text())
    except json.JSONDecodeError as failure:
        raise MeasureError(f"{path}: {failure}") from None
    missing = [key for key in RUN_KEYS if key not in run]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    table = wave.read_wrdata(folder / (data or run["data"]), SAVED)
    return run, table


def read_run(folder, data=None):
    run, table = load_run(folder, data)
    vdd = run["vdd"]
    window = window_runs(table["time"], table["v(clk_logic)"], table["v(in_window)"], vdd, run["start"])
    codes = loop.dac_codes(table, window["clocks"] + CODE_DELAY, vdd)
    codes = codes[window["clocks"] + CODE_DELAY < table["time"][-1]]
    hunt = late_hunt(codes)
    _, _, offsets = loop.offsets_of(table, vdd / 2, run["start"])
    late = offsets[len(offsets) // 2:]
    return {"run": run, "window": window, "codes": codes, "hunt": hunt, "offsets": offsets,
            "late_offsets": (float(np.min(late)), float(np.max(late))), "end": float(table["time"][-1])}


# ---------------------------------------------------------------- runs
def prepare(setup, workdir):
    """Band, ring fit, divider timing, reference path and the lock code, as the loop bench finds them."""
    n_div = setup["n_div"]
    target = n_div * F_REF
    control = loop.control_currents(setup, workdir, loop.FIT_CODES)
    band, mid = loop.choose_band(setup, workdir, target, control)
    setup["band"] = band
    near = control[128][0] * (target / mid[band]) ** (1 / 0.75)

    fit_dir = workdir / "fit"
    measured = loop.characterise(loop.run_setup(setup, fit_dir), fit_dir,
                                 [(band, control[c][0]) for c in loop.FIT_CODES])
    points = {code: result for code, result in zip(loop.FIT_CODES, measured)}
    fit = loop.fit_ring(points, setup["vdd"])
    code = loop.code_for(points, target)
    slope = (points[255]["frequency"] - points[0]["frequency"]) / 255

    timing = loop.divider_timing(loop.run_setup(setup, workdir / "timing"), workdir / "timing", band, near)
    delay_ref = loop.reference_delay(loop.run_setup(setup, workdir / "refpath"), workdir / "refpath")
    models = loop.fitted_models(fit, timing, loop.control_capacitors(setup["netlist"]), n_div=n_div)

    search = loop.run_setup(setup, workdir / "preset")
    eighths, _, _, history = loop.preset_search(search, workdir / "preset", "preset", "nevlock_settling",
                                                loop.settling_top(setup["vdd"]), models, int(round(8 * code)),
                                                slope, loop.SETTLE_TMAX, loop.PRESET_TRIES)
    return {"band": band, "mid": mid, "fit": fit, "timing": timing, "delay_ref": delay_ref, "models": models,
            "eighths": eighths, "history": history, "fit_code": code}


def chunk_control(start, stop, data):
    """Run control that writes the waveform so far every CHUNK_CYCLES reference cycles.

    A run stopped by hand then leaves its first chunks readable. Each stop
    shortens the steps just after it, as the loop bench's hunt reads do.
    """
    lines = []
    marks = [start + k * CHUNK_CYCLES / F_REF for k in range(1, int((stop - start) * F_REF / CHUNK_CYCLES) + 1)]
    marks = [mark for mark in marks if mark < stop - 0.5 / F_REF]
    for index, mark in enumerate(marks):
        lines += [f"stop when time > {mark:.9e}", "run" if index == 0 else "resume",
                  f"wrdata {data} {' '.join(SAVED)}", "delete all"]
    lines.append("resume" if marks else "run")
    return lines


def acquire(setup, folder, prepared, offset_lsb, cycles):
    """Settling deck at the acquisition gain with the acquisition leg on, from offset_lsb off the lock code."""
    setup = loop.run_setup(setup, folder)
    top = loop.settling_top(setup["vdd"])
    models = prepared["models"]
    start_code = prepared["eighths"] + 8 * offset_lsb
    if not 0 <= start_code <= 255 * 8 + 7:
        raise loop.RunError(f"start code {start_code / 8:.3f} lies outside the DAC")
    _, first, _ = loop.free_run(setup, folder, "start", "nevlock_settling", top, models,
                                start_code * loop.FRACTION // 8, loop.SETTLE_TMAX)
    start = first - prepared["delay_ref"]
    stop = start + cycles / F_REF
    rises = list(loop.EARLY_REF) + [start + k / F_REF for k in range(cycles + 1)]
    run = {"start": start, "stop": stop, "vdd": setup["vdd"], "lock_code": prepared["eighths"] / 8,
           "start_code": start_code / 8, "n_div": setup["n_div"], "band": setup["band"], "cycles": cycles,
           "data": "acquire.txt"}
    (folder / "run.json").write_text(json.dumps(run, indent=1) + "\n")
    loop.run_deck(loop.loop_deck(setup, "nevlock_settling", top, models, rises, stop, loop.SETTLE_TMAX, SAVED,
                                 "acquire.txt", start_code * loop.FRACTION // 8, gain=loop.ACQUIRE_GAIN, acq=1,
                                 control=chunk_control(start, stop, "acquire_part.txt")),
                  folder, "acquire")
    return read_run(folder)


def label(offset):
    return "lock" if offset == 0 else f"{'up' if offset > 0 else 'down'}{abs(offset)}"


# ---------------------------------------------------------------- report
def report(name, result):
    run, window, hunt = result["run"], result["window"], result["hunt"]
    reads = len(window["flags"])
    lock_code = run["lock_code"]
    low, high = result["late_offsets"]
    margin = window["margin"]
    margin_text = f"{margin * 1e9:.2f} ns" if math.isfinite(margin) else "no in_window change"
    print(f"# {name}: band {run['band']}, N = {run['n_div']}, start code {run['start_code']:.3f}, lock code "
          f"{lock_code:.3f}; {reads} clk_logic reads of {run['cycles']} planned, run ended "
          f"{(result['end'] - run['start']) * 1e6:.3f} us after the first reference edge")
    print(f"# {name}: in_window high at {int(np.sum(window['flags']))} of {reads} reads, runs of highs "
          + " ".join(str(length) for length in window["runs"]))
    print(f"# {name}: shortest time from a clk_logic rise to an in_window change {margin_text}")
    print(f"# {name}: code over the last {hunt['reads']} reads {hunt['mean']:.3f} ({hunt['mean'] - lock_code:+.3f} "
          f"from the lock code), {hunt['low']:.3f} to {hunt['high']:.3f}; offsets there {low * 1e12:.0f} to "
          f"{high * 1e12:.0f} ps")
    print(f"# {name}: codes " + " ".join(f"{code:g}" for code in result["codes"]))
    print(f"# {name}: offsets (ps) " + " ".join(f"{offset * 1e12:.0f}" for offset in result["offsets"]))
    print(f"# {name}: in_window " + "".join(str(flag) for flag in window["flags"]))
    print(f"{name}_reads = {reads}")
    print(f"{name}_longest_run = {window['longest']}")
    print(f"{name}_runs_64 = {window['locks']}")
    print(f"{name}_hunt_mean_lsb = {hunt['mean']:.3f}")
    print(f"{name}_hunt_low_lsb = {hunt['low']:.3f}")
    print(f"{name}_hunt_high_lsb = {hunt['high']:.3f}")


def offsets_list(text):
    try:
        values = [int(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"offsets {text!r} are not whole LSB") from None
    if not values or len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"offsets {text!r} must be distinct and at least one")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", type=Path)
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--dir", type=Path)
    parser.add_argument("--n-div", type=int, default=loop.N_DIV)
    parser.add_argument("--cycles", type=int, default=400)
    parser.add_argument("--offsets", type=offsets_list, default=[0])
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--read", type=Path, help="read a finished or stopped run's folder and run nothing")
    parser.add_argument("--data", help="waveform file in the --read folder, acquire_part.txt for a stopped run")
    args = parser.parse_args(argv)

    if args.read:
        try:
            report(args.read.name, read_run(args.read, args.data))
        except (MeasureError, loop.RunError) as failure:
            sys.exit(f"acquire_long.py: {failure}")
        return
    if not (args.header and args.netlist and args.dir):
        sys.exit("acquire_long.py: --header, --netlist and --dir are needed for a run")
    if not 8 <= args.n_div <= 15 or args.cycles < 8:
        sys.exit(f"acquire_long.py: N = {args.n_div} or {args.cycles} cycles out of range")
    try:
        workers = bench_workers(min(args.workers, MAX_WORKERS, len(args.offsets)))
    except CoresError as failure:
        sys.exit(f"acquire_long.py: {failure}")

    header = args.header.resolve()
    workdir = args.dir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches/lib/spiceinit", workdir / ".spiceinit")
    setup = {"header": header, "netlist": args.netlist.resolve(), "vdd": loop.header_vdd(header),
             "workdir": workdir, "logic": workdir / "logic", "n_div": args.n_div}
    started = clock.monotonic()

    try:
        prepared = prepare(setup, workdir)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            jobs = {offset: pool.submit(acquire, setup, workdir / f"acquire_{label(offset)}", prepared, offset,
                                        args.cycles) for offset in args.offsets}
            try:
                results = {offset: job.result() for offset, job in jobs.items()}
            except BaseException:
                loop.stop_runs()
                raise
    except (loop.RunError, MeasureError, CosimError) as failure:
        sys.exit(f"acquire_long.py: {failure}")

    fit, timing = prepared["fit"], prepared["timing"]
    print(f"# {header.name}: .temp {loop.header_temp(header)}, vdd {setup['vdd']:g} V, N = {args.n_div}, "
          f"settling deck with the ring and divider fitted, the rest on transistors")
    print(f"# band {prepared['band']}; mid-code frequencies (MHz): "
          + ", ".join(f"{b}: {f / 1e6:.1f}" for b, f in sorted(prepared["mid"].items())))
    print(f"# ring fit: f0 {fit['f0'] / 1e6:.2f} MHz at {fit['i0'] * 1e6:.2f} uA, slope {fit['slope']:.3f}; "
          f"divider at {1e-6 / timing['period']:.1f} MHz; reference path {prepared['delay_ref'] * 1e12:.1f} ps")
    for code_value, frequency in prepared["history"]:
        print(f"# preset search code {code_value:.3f}: {frequency / 1e6:.4f} MHz")
    print(f"band = {prepared['band']}")
    print(f"lock_code = {prepared['eighths'] / 8:.3f}")
    for offset, result in results.items():
        report(label(offset), result)
    for name, cpu_run, wall_run in sorted(loop.RUN_TIMES):
        print(f"# run {name}: {cpu_run:.2f} CPU-min, {wall_run:.2f} min on the wall")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# workers: {workers}")
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    print(f"wall_min = {(clock.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
