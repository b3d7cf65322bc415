# ---------------------------------------------------------------------------
# loop.py: closed loop from preset codes, settling and transistor runs
# ---------------------------------------------------------------------------
"""Closed-loop bench at one corner.

A whole transistor loop costs about 5 CPU-s per simulated ns here, so 2 us
would take hours. The bench therefore uses the two-run form. The settling run
closes the loop for 0.6 us with the oscillator, taps and divider behavioural,
fitted to this corner's transistor ring, and every other block in the loop as
transistors. The transistor run has every block as transistors. Its ring and
divider run free for about 50 ns, and it then lasts ten reference cycles from
near lock with a small phase error. Each printed figure names its run.
"""
import argparse
import functools
import importlib.util
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from cosim import CosimError, loop_logic_lines  # noqa: E402
from lib.cores import CoresError, bench_workers  # noqa: E402
from model import pll  # noqa: E402
from model.loop import ModelError  # noqa: E402
from measure import MeasureError, edges, lock, power, spur, step, wave  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BEHAVIOURAL = ROOT / "benches" / "behavioural"

# ---------------------------------------------------------------- run plan
F_REF         = 50e6
N_DIV         = 10
FRACTION      = 1024
GAIN_LOCKED   = 2
EDGE          = 100e-12
DIV_RELEASE   = 10e-9
# The transistor divider's first edge comes two ring periods after its
# release, and the fitted model's a whole count later. Each free run stops
# two periods after that edge, since nothing later is read.
FREE_PERIODS  = {"nevlock": 4, "nevlock_settling": N_DIV + 2}
EARLY_REF     = (2e-9,)
# The corner with the acquisition and N = 12 power runs takes a third worker
# where the bench is given the cores; LOOP_WORKERS lowers either count.
WORKERS       = {"extra": 3, "other": 2}
# Runs off the transistor run's path start at a lower priority.
BACKGROUND_NICE = 5

SETTLE_ERROR  = 300e-12
SETTLE_TIME   = float(os.environ.get("LOOP_SETTLE_US", "0.6")) * 1e-6
LOCK_SPAN     = 0.2e-6
SETTLE_TOL    = 5e-12
# The fitted-ring decks' steps are set by the truncation error at the edges,
# and between them nothing moves but the ring's phase ramp, so the limit sets
# the step there and no more. At 100 ps in place of 40 ps (hand runs of the
# settling and upward acquisition decks, typ_1p20V_27C, commit 23d21f2) the
# runs took 19% fewer Newton iterations, their offsets moved by at most 1.1 ps
# a cycle, and a 20 ps run lay up to 3.1 ps from the 40 ps one.
SETTLE_TMAX   = 100e-12
PRESET_TRIES  = 4

# The transistor run's first offset. Its lock point, set by the preset's
# frequency error against the closed loop's, lay within 70 ps of zero at the
# three corners, so a 250 ps start leaves a step of about 180 ps or more to
# fit, inside the detector's window of +-400 ps at 500 MHz.
CHECK_ERROR   = 250e-12
# The first offset may miss CHECK_ERROR by this much: the feedback edge is
# predicted from one held divider period, over which the ring moves by
# under 0.1% (under 20 ps).
CHECK_PLACE   = 50e-12
CHECK_HOLD    = 50e-9
# Each ring phase's drop below vdd (V) at the start of a whole transistor
# run, p0 to p9: a running ring's state, read at 5 ns of a free run at
# typ_1p20V_27C (band 4, code 128), whose swing is 0.566 V.
RING_START    = (0.067, 0.255, 0.478, 0.563, 0.560, 0.510, 0.324, 0.072, 0.005, 0.015)
CHECK_CYCLES  = int(os.environ.get("LOOP_CHECK_CYCLES", "10"))
CHECK_RATIO   = 0.95
CHECK_RMS     = 3e-12
SAMPLER_BAND  = 20e-12
SPUR_CYCLES   = 8

# The divider timing deck releases the divider once the ring runs from its
# operating point, and stops after div_half's fall that follows the second
# feedback edge: release to first edge 2 ring periods, then N periods, then
# div_half's fall 5.5 periods later (11 ns at 500 MHz), with 2 ns to spare.
TIMING_RELEASE = 4e-9
TIMING_SPAN    = 1.85 / F_REF

ACQUIRE_LSB   = 6
ACQUIRE_CORNER = os.environ.get("LOOP_EXTRA_CORNER", "typ_1p20V_27C")
ACQUIRE_TIME  = float(os.environ.get("LOOP_ACQUIRE_US", "0.8")) * 1e-6
ACQUIRE_GAIN  = 0
# reference cycles that an acquisition run goes on for after the read that shows its hunt's third turn
HUNT_AFTER    = 1
POWER_N       = 12
POWER_CORNER  = os.environ.get("LOOP_EXTRA_CORNER", "typ_1p20V_27C")
POWER_SPAN    = 20e-9

FIT_CODES     = (0, 128, 255)
FIT_WINDOW    = 5
# The ring starts from a running ring's state, and its frequency over the
# window after 10 ns lay within 0.005% of that after 25 ns at all three
# corners, at codes 0, 128 and 255.
FIT_SETTLE    = 10e-9
CHOOSE_SETTLE = 10e-9
FIT_RESIDUAL  = 0.01

# the top level's estimated routes on the four tap outputs
TAP_WIRES     = ["XWlead lead 0 cparasitic c=12f", "XWmain main 0 cparasitic c=15f",
                 "XWlag lag 0 cparasitic c=12f", "XWcnt cnt 0 cparasitic c=12f"]

# the customer's clock spine, 0.5 pF and 75 Ohm in three pi sections
SPINE_LOAD    = ["XCspine0 spine  vss    cparasitic c=83f    $ half a section's 167 fF at the driver",
                 "XRspine1 spine  spine1 Rparasitic r=25     $ a third of 75 Ohm",
                 "XCspine1 spine1 vss    cparasitic c=167f   $ a third of 0.5 pF",
                 "XRspine2 spine1 spine2 Rparasitic r=25     $ a third of 75 Ohm",
                 "XCspine2 spine2 vss    cparasitic c=167f   $ a third of 0.5 pF",
                 "XRspine3 spine2 spine3 Rparasitic r=25     $ a third of 75 Ohm",
                 "XCspine3 spine3 vss    cparasitic c=83f    $ half a section's 167 fF at the far end"]

PHASE_NODE    = "v(xpll.xring.phase)"
SETTLE_SAVED  = ["v(xpll.ref_t)", "v(div_main)", "v(in_window)", "v(late)", PHASE_NODE, "v(xpll.ictl)",
                 "v(code0)", "v(sub7)"]
CHECK_SAVED   = ["v(xpll.ref_t)", "v(div_main)", "v(in_window)", "v(late)", "v(xpll.main)", "v(xpll.lead)",
                 "v(xpll.lag)", "v(spine)", "v(xpll.ictl)", "i(vdd)"]

RUN_TIMES     = []
RUN_TIMES_LOCK = threading.Lock()
ACTIVE_RUNS   = set()
STOPPING      = threading.Event()


class RunError(RuntimeError):
    pass


@functools.cache
def model_bench():
    """The model bench's measurement, loaded under its own name beside the model package."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------- ngspice
def run_deck(text, workdir, name, background=False):
    """Run a deck in batch mode; a background run yields its core to the transistor run."""
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log = workdir / f"{name}.log"
    started = clock.monotonic()
    with open(log, "w") as handle:
        with RUN_TIMES_LOCK:
            if STOPPING.is_set():
                raise RunError(f"{deck} not started, since another run failed")
            command = ["ngspice", "-b", deck.name]
            if background:
                command = ["nice", "-n", str(BACKGROUND_NICE)] + command
            process = subprocess.Popen(command, cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
            ACTIVE_RUNS.add(process)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with RUN_TIMES_LOCK:
        ACTIVE_RUNS.discard(process)
        RUN_TIMES.append((f"{workdir.name}/{name}", (usage.ru_utime + usage.ru_stime) / 60,
                          (clock.monotonic() - started) / 60))
    content = log.read_text(errors="replace")
    bad = [line for line in content.splitlines()
           if line.lower().startswith("error") or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if process.returncode != 0 or bad:
        tail = "\n".join((bad or content.splitlines())[-10:])
        raise RunError(f"ngspice failed on {deck} (exit {process.returncode}):\n{tail}")
    return content


def stop_runs():
    """End the bench's running simulations and refuse new ones, once one run has failed."""
    with RUN_TIMES_LOCK:
        STOPPING.set()
        for process in ACTIVE_RUNS:
            process.terminate()


def pwl_pulses(rises, high, vdd, stop):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
    points.append((max(stop, points[-1][0] + EDGE), 0.0))
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def static_inputs(setup, band, code=None, acq=0):
    vdd = setup["vdd"]
    lines = [f"Vacq acq 0 {acq * vdd:g}"]
    for index, level in enumerate(bits(band, 3)):
        lines.append(f"Vband{index} band{index} 0 {level * vdd:g}")
    for index, level in enumerate(bits(setup.get("n_div", N_DIV), 4)):
        lines.append(f"Vndiv{index} ndiv{index} 0 {level * vdd:g}")
    if code is not None:
        for index, level in enumerate(bits(code, 8)):
            lines.append(f"Vcode{index} code{index} 0 {level * vdd:g}")
        for index in range(8):
            lines.append(f"Vsub{index} sub{index} 0 0")
    return lines


# ---------------------------------------------------------------- ring characterisation
def control_currents(setup, workdir, codes):
    """I_ctl and V(ictl) at each DAC code from the operating point of the real control path."""
    vdd = setup["vdd"]
    lines = [
        "nevlock control current",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {STDCELLS}",
        "Vdd vdd 0 {vdd}",
        "Vrst rst_n 0 {vdd}",
        "Vlow low 0 0",
        *static_inputs(setup, 3, code=codes[0]),
        "Xbias vdd 0 rst_n ibias bias",
        "Xidac vdd 0 ibias code7 code6 code5 code4 code3 code2 code1 code0",
        "+ sub7 sub6 sub5 sub4 sub3 sub2 sub1 sub0 sink idac",
        "Xpump vdd 0 low low acq sink pump",
        "* ammeter between the sinks and the ring's reference load",
        "Vsense ictl sink 0",
        "Xvco vdd 0 ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco",
        "* Each operating point is a short transient's first point, so that the .ic",
        "* holds the bias filter's bypass closed.",
        ".ic v(xbias.settle)=0",
        ".control",
        "option numdgt=9",
    ]
    previous = codes[0]
    for code in codes:
        for index, (old, new) in enumerate(zip(bits(previous, 8), bits(code, 8))):
            if old != new:
                lines.append(f"alter Vcode{index} dc={new * vdd:g}")
        previous = code
        lines += ["tran 1p 1p", "let isense = i(vsense)[0]", "let vctl = v(ictl)[0]",
                  f"echo \"point {code} $&isense $&vctl\"", "destroy all"]
    lines += [".endc", ".end"]
    log = run_deck("\n".join(lines) + "\n", workdir, "control")
    points = {}
    for line in log.splitlines():
        if line.startswith("point "):
            _, code, current, voltage = line.split()
            points[int(code)] = (float(current), float(voltage))
    if sorted(points) != sorted(codes):
        raise RunError(f"the control path run gave codes {sorted(points)}, not {sorted(codes)}")
    return points


def characterise(setup, workdir, runs, settle=None):
    """Transistor ring and taps at each (band, I_ctl): frequency and V(ictl)."""
    vdd = setup["vdd"]
    band0, current0 = runs[0]
    lines = [
        "nevlock ring characterisation",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {STDCELLS}",
        "Vdd vdd 0 {vdd}",
        *static_inputs(setup, band0),
        "* the control current as the DAC and pump sink it",
        f"Isink ictl 0 {current0:.6e}",
        "Xvco vdd 0 ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco",
        "Xtaps vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt taps",
        "XWictl ictl 0 cparasitic c=25f",
        "* next stages: the divider's retimers, the counter and the spine driver",
        "XLlead lead_l lead vdd 0 sg13g2_inv_1",
        "XLmain main_l main vdd 0 sg13g2_inv_2",
        "XLlag lag_l lag vdd 0 sg13g2_inv_1",
        "XLcnt cnt_l cnt vdd 0 sg13g2_inv_2",
        *TAP_WIRES,
        ".ic " + " ".join(f"v(p{k})={vdd - drop:.3f}" for k, drop in enumerate(RING_START)),
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "option numdgt=9",
    ]
    settle = FIT_SETTLE if settle is None else settle
    stop = settle + FIT_WINDOW / 300e6
    previous = band0
    for index, (band, current) in enumerate(runs):
        for bit, (old, new) in enumerate(zip(bits(previous, 3), bits(band, 3))):
            if old != new:
                lines.append(f"alter Vband{bit} dc={new * vdd:g}")
        previous = band
        lines += [f"alter Isink dc={current:.6e}", f"tran 5p {stop:.4e} 0 20p",
                  f"wrdata char{index}.txt v(main) v(ictl)", "destroy all"]
        (workdir / f"char{index}.txt").unlink(missing_ok=True)
    lines += [".endc", ".end"]
    run_deck("\n".join(lines) + "\n", workdir, f"char{len(runs)}_{band0}")

    results = []
    for index, (band, current) in enumerate(runs):
        table = wave.read_wrdata(workdir / f"char{index}.txt", ["v(main)", "v(ictl)"])
        time = table["time"]
        rises = edges.crossings(time, table["v(main)"], vdd / 2, "rise")
        rises = rises[rises > settle]
        if len(rises) < 4:
            raise RunError(f"band {band} at {current * 1e6:.1f} uA: {len(rises)} ring edges after settling")
        keep = time > rises[0]
        results.append({"frequency": edges.mean_frequency(rises), "current": current,
                        "voltage": float(np.mean(table["v(ictl)"][keep]))})
    return results


def choose_band(setup, workdir, target, control, known=None):
    """Band whose mid-code frequency lies nearest the target, in ratio, by a binary search."""
    current = control[128][0]
    mid = dict(known or {})

    def frequency(band):
        if band not in mid:
            mid[band] = characterise(setup, workdir, [(band, current)], settle=CHOOSE_SETTLE)[0]["frequency"]
        return mid[band]

    return nearest_band(frequency, target), mid


def nearest_band(frequency, target, bands=8):
    """Nearest band in ratio for a frequency that rises with the band, from a bracket of two neighbours."""
    low, high = 0, bands - 1
    while low < high:
        middle = (low + high + 1) // 2
        if frequency(middle) <= target:
            low = middle
        else:
            high = middle - 1
    neighbours = [band for band in (low, low + 1) if band < bands]
    return min(neighbours, key=lambda band: abs(math.log(frequency(band) / target)))


def power_code(control, frequency, target, slope_law):
    """DAC code that moves a band from its mid-code frequency to the target, by the fitted power law.

    The power run needs a ring near the target rather than on it, so the band's
    own fit is left out. The run measures the frequency it ran at.
    """
    current = control[128][0] * (target / frequency) ** (1 / slope_law)
    codes = sorted(control)
    currents = [control[c][0] for c in codes]
    return float(np.clip(np.interp(current, currents, codes), 0, 255))


def fit_ring(points, vdd):
    """Power law f = f0 (I / I0)^s and square-law load I = k (vdd - V - vt)^2."""
    current = np.array([points[c]["current"] for c in sorted(points)])
    frequency = np.array([points[c]["frequency"] for c in sorted(points)])
    voltage = np.array([points[c]["voltage"] for c in sorted(points)])
    if np.any(current <= 0) or np.any(np.diff(frequency) <= 0):
        raise RunError(f"ring characterisation is not monotonic: {points}")
    slope, offset = np.polyfit(np.log(current), np.log(frequency), 1)
    i0 = float(np.exp(np.mean(np.log(current))))
    f0 = float(np.exp(offset + slope * math.log(i0)))
    residual = np.max(np.abs(np.exp(offset + slope * np.log(current)) / frequency - 1))
    gain, intercept = np.polyfit(vdd - voltage, np.sqrt(current), 1)
    if residual > FIT_RESIDUAL or gain <= 0:
        raise RunError(f"ring fit residual {residual:.4f} or load gain {gain:.3g} out of range")
    return {"f0": f0, "i0": i0, "slope": float(slope), "beta": float(gain ** 2),
            "vt": float(-intercept / gain), "residual": float(residual)}


def code_for(points, target):
    codes = np.array(sorted(points), dtype=float)
    frequency = np.array([points[c]["frequency"] for c in sorted(points)])
    if not frequency[0] <= target <= frequency[-1]:
        raise RunError(f"target {target / 1e6:.2f} MHz lies outside the band's "
                       f"{frequency[0] / 1e6:.2f} to {frequency[-1] / 1e6:.2f} MHz")
    return float(np.interp(target, frequency, codes))


# ---------------------------------------------------------------- behavioural blocks
def control_capacitors(netlist):
    """Every cap_cmim between ictl and vdd in the vco subcircuit, as "w=... l=..."."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt vco .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise RunError("no vco subcircuit in the netlist")
    found = []
    for line in body.group(0).splitlines():
        words = line.split("$", 1)[0].split()
        if len(words) < 4 or words[0][0] not in "Xx" or words[3] != "cap_cmim":
            continue
        if sorted(words[1:3]) != ["ictl", "vdd"]:
            continue
        sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise RunError(f"control capacitor without its size: {line.strip()}")
        found.append(f"w={sizes['w']} l={sizes['l']}")
    if not found:
        raise RunError("no cap_cmim from ictl to vdd in the vco subcircuit")
    return found


def fitted_models(fit, timing, capacitors, n_div=N_DIV):
    """Oscillator, taps and divider for the settling run, fitted to this corner.

    The divider's outputs are smooth functions of the ring's phase, counted
    from the reset release, so the run carries no digital events at the ring's
    rate. div_main follows the main tap by the measured delay, and div_lead,
    div_lag and div_half sit where the transistor divider puts them relative
    to div_main, in cycles of the ring at the measured period. n_div sets the
    model's count, for runs at a divide ratio other than the bench's own.
    """
    period = timing["period"]
    centre = 0.5 * (timing["half_rise"] + timing["half_fall"]) / (n_div * period)
    width = 0.5 * (timing["half_fall"] - timing["half_rise"]) / (n_div * period)
    lines = [
        ".subckt ring_model vdd vss ictl rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt",
        "+ div_lead div_main div_lag div_half",
        f".param beta={fit['beta']:.6e} vth={fit['vt']:.6f} soft=0.02 delay={timing['main']:.4e}",
        "Bload load vss V=beta*pwr(soft*ln(1 + exp(min((v(vdd,ictl) - vth)/soft, 40)))"
        " + max(v(vdd,ictl) - vth - 40*soft, 0), 2)",
        "Bdiode vdd ictl I=v(load,vss)",
        *(f"XCpole{index} ictl vdd cap_cmim {size}" for index, size in enumerate(capacitors, 1)),
        f"Bfreq freq vss V=1e-9*{fit['f0']:.6e}*pwr(max(v(load,vss), 1e-9)/{fit['i0']:.6e}, {fit['slope']:.6f})",
        "* phase and count in cycles on 1 nF, fed with 1 nA per Hz",
        "Bphase vss phase I=(time > 0 ? v(freq,vss) : 0)",
        "Cphase phase vss 1n",
        "Rphase phase vss 1e18",
        "Bcount vss count I=((time > 0) && (v(rst_n,vss) > 0.5*v(vdd,vss)) ? v(freq,vss) : 0)",
        "Ccount count vss 1n",
        "Rcount count vss 1e18",
        "Bshift shift vss V=delay*1e9*v(freq,vss)",
        f"Bgate gate vss V=0.5*(1 + tanh(20*(v(count,vss) - {n_div / 2 + 0.45:.3f})))",
    ]
    lines += [
        "* The ring's phases feed nothing outside the model, so they are held at",
        "* mid-rail to spare the time step. main would rise where phase = k + 0.2,",
        "* and the bench reads its edges from the phase node.",
    ]
    for name in [f"p{index}" for index in range(10)] + ["lead", "main", "lag", "cnt"]:
        lines.append(f"B{name} {name} vss V=0.5*v(vdd,vss)")
    lines.append("* Each output's edge has the 20 to 80% rise time of the transistor retimer's,")
    lines.append("* since the detector's gate delays depend on it: steep = 1.386 N T / (2 pi t_rise).")
    for name, place in (("lead", 0.2 + timing["lead"] / period), ("main", 0.2),
                        ("lag", 0.2 + timing["lag"] / period)):
        steep = 1.386 * n_div * period / (2 * math.pi * timing[f"rise_{name}"])
        lines.append(f"Bdiv_{name} div_{name} vss V=v(vdd,vss)*v(gate,vss)*0.5*(1 + tanh({steep:.2f}*sin(6.283185307179586*"
                     f"((v(count,vss) - {place:.5f} - v(shift,vss))/{n_div} - 1))))")
    lines.append("Bdiv_half div_half vss V=v(vdd,vss)*(1 - v(gate,vss) + v(gate,vss)*0.5*(1 + tanh(400*("
                 f"cos(6.283185307179586*((v(count,vss) - 0.2 - v(shift,vss))/{n_div} - {centre:.5f}))"
                 f" - {math.cos(2 * math.pi * width):.6f}))))")
    lines.append(".ends ring_model")
    return "\n".join(lines) + "\n"


def settling_top(vdd):
    """Top level with the oscillator, taps and divider replaced by the fitted model.

    The spine driver is left out, since its edges would only copy the model's
    main phase at the ring's rate and set the run's time step.
    """
    top = (ROOT / "ip" / "nevlock.sp").read_text()
    for name in ("vco", "taps", "divider"):
        pattern = re.compile(rf"^X{name}\b.*\n(?:\+.*\n)*", re.M)
        top, found = pattern.subn("", top, count=1)
        if found != 1:
            raise RunError(f"no {name} instance in the top level")
    model = ("Xring vdd vss ictl div_rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt\n"
             "+ div_lead div_main div_lag div_half ring_model\n")
    top, found = re.subn(r"^Xclkbuf\b.*\n", model + "Rspine spine vss 1e6\n", top, count=1, flags=re.M)
    if found != 1:
        raise RunError("no clkbuf instance in the top level")
    return top.replace(".subckt nevlock ", ".subckt nevlock_settling ").replace(".ends nevlock", ".ends nevlock_settling")


def edge_delay(setup, workdir, name, circuit, start, stop, step):
    """Delay between the first rising edges of start and stop in a short deck."""
    text = "\n".join([
        f"nevlock {name} delay",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {STDCELLS}",
        "Vdd vdd 0 {vdd}",
        *circuit,
        ".options method=trap",
        f".tran 1p {step * 800:.3e} 0 {step:.3e}",
        ".control",
        "run",
        f"meas tran tstart when v({start})=0.5*vdd rise=1",
        f"meas tran tstop when v({stop})=0.5*vdd rise=1",
        "let delay = tstop - tstart",
        "echo \"delay = $&delay\"",
        ".endc",
        ".end",
    ]) + "\n"
    log = run_deck(text, workdir, name)
    for line in log.splitlines():
        if line.startswith("delay = "):
            value = float(line.split("=")[1])
            if 0 < value < 1e-9:
                return value
            raise RunError(f"{name} delay {value:g} s is outside 0 to 1 ns")
    raise RunError(f"the {name} run printed no delay")


def divider_timing(setup, workdir, band, current):
    """Transistor ring, taps and divider at one control current: where the divider's edges fall.

    Returns the main tap's period and, relative to div_main's rising edge, the
    rising edges of div_lead and div_lag and both edges of div_half, and the
    delay from the main tap's last rising edge to div_main. The detector,
    sampler and spine driver load the outputs as in the top level.
    """
    vdd = setup["vdd"]
    release = TIMING_RELEASE
    stop = release + TIMING_SPAN
    saved = ["v(main)", "v(div_lead)", "v(div_main)", "v(div_lag)", "v(div_half)"]
    lines = [
        "nevlock divider timing",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {STDCELLS}",
        "Vdd vdd 0 {vdd}",
        *static_inputs(setup, band),
        f"Vdivrst divrstsrc 0 PWL(0 0 {release:.4e} 0 {release + EDGE:.4e} {vdd})",
        "Rdivrst divrstsrc div_rst_n 1k",
        f"Isink ictl 0 {current:.6e}",
        "Vrefhigh ref_t 0 {vdd}",
        "Vreflow ref_c 0 0",
        "Xvco vdd 0 ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco",
        "Xtaps vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt taps",
        "Xdivider vdd 0 cnt lead main lag ndiv3 ndiv2 ndiv1 ndiv0 div_rst_n",
        "+ div_lead div_main div_lag div_half divider",
        "* next stages as in the top level",
        "Xdetector vdd 0 ref_t ref_c div_lead div_lag e1 e2 in_window detector",
        "Xsampler vdd 0 e1 e2 div_lag late sampler",
        "Xclkbuf vdd 0 main spine clkbuf",
        *[re.sub(r"\bvss\b", "0", line) for line in SPINE_LOAD],
        "Xrefbuf vdd 0 ref_c div_half ref_ft ref_fc clk_logic refbuf",
        "Xload_dm div_main_load div_main vdd 0 sg13g2_inv_1",
        "XWictl ictl 0 cparasitic c=25f",
        *TAP_WIRES,
        "XWdlead div_lead 0 cparasitic c=12f",
        "XWdmain div_main 0 cparasitic c=15f",
        "XWdlag div_lag 0 cparasitic c=12f",
        "XWdhalf div_half 0 cparasitic c=8f",
        "* The ring starts from a running ring's state, as in the whole transistor top.",
        "* With p0 and p5 alone set, the operating point found no solution at",
        "* fast_1p26V_m40C, and a start from initial conditions alone left the control",
        "* node charging for 30 ns and more.",
        ".ic " + " ".join(f"v(p{k})={vdd - drop:.3f}" for k, drop in enumerate(RING_START)),
        ".options klu method=trap",
        f".save {' '.join(saved)}",
        f".tran 5p {stop:.4e} 0 20p",
        ".control",
        "set wr_singlescale",
        "option numdgt=12",
        "run",
        f"wrdata divtiming.txt {' '.join(saved)}",
        "quit",
        ".endc",
        ".end",
    ]
    run_deck("\n".join(lines) + "\n", workdir, "divtiming")
    table = wave.read_wrdata(workdir / "divtiming.txt", saved)
    return edge_positions(table, vdd, release)


def edge_positions(table, vdd, release):
    """Divider edge positions from the second feedback cycle after the reset's release."""
    half = vdd / 2
    time = table["time"]
    main = edges.crossings(time, table["v(main)"], half, "rise")
    div_main = edges.crossings(time, table["v(div_main)"], half, "rise")
    div_main = div_main[div_main > release]
    if len(div_main) < 2:
        raise RunError(f"divider timing: {len(div_main)} div_main edges after the reset's release, 2 are needed")
    anchor = div_main[1]

    def nearest(name):
        found = edges.crossings(time, table[name], half, "rise")
        found = found[found > div_main[0] + 1e-9]
        if len(found) == 0:
            raise RunError(f"divider timing: no rising edge of {name} after the first feedback cycle")
        return float(found[np.argmin(np.abs(found - anchor))])

    before = main[main < anchor]
    steady = main[(main > div_main[0]) & (main < anchor)]
    if len(before) == 0 or len(steady) < 3:
        raise RunError("divider timing: too few main edges around the second feedback cycle")
    half_rise = nearest("v(div_half)")
    half_fall = edges.crossings(time, table["v(div_half)"], half, "fall")
    half_fall = half_fall[half_fall > half_rise]
    if len(half_fall) == 0:
        raise RunError("divider timing: div_half does not fall after it rises")
    timing = {"period": float(np.mean(np.diff(steady))), "main": float(anchor - before[-1]),
              "lead": nearest("v(div_lead)") - anchor, "lag": nearest("v(div_lag)") - anchor,
              "half_rise": half_rise - anchor, "half_fall": float(half_fall[0]) - anchor}
    for name in ("lead", "main", "lag"):
        signal = table[f"v(div_{name})"]
        low = edges.crossings(time, signal, 0.2 * vdd, "rise")
        high = edges.crossings(time, signal, 0.8 * vdd, "rise")
        centre = anchor + (timing[name] if name != "main" else 0.0)
        low = low[np.abs(low - centre) < 0.5e-9]
        high = high[np.abs(high - centre) < 0.5e-9]
        if len(low) != 1 or len(high) != 1 or not high[0] > low[0]:
            raise RunError(f"divider timing: no single 20 to 80% rise of div_{name} at its edge")
        timing[f"rise_{name}"] = float(high[0] - low[0])
    period = timing["period"]
    if not (0 < timing["main"] < period and -period < timing["lead"] < 0 < timing["lag"] < period
            and 0 < timing["half_rise"] < timing["half_fall"] < N_DIV * period):
        raise RunError(f"divider timing out of order: {timing}")
    return timing


# ---------------------------------------------------------------- loop decks
def placed_reference(vdd, hold, lead, cycles):
    """Reference lines and control block that start the reference once the ring has run for hold.

    The reference stays low after its early edge until hold. The control block
    then reads the last two feedback edges, predicts the next one from their
    period, and starts the reference so that its source crosses half supply
    lead ahead of it: the pulse starts half an edge earlier still. The run
    ends cycles + 0.1 reference periods after the start.
    """
    half = vdd / 2
    # The pulse starts half its edge before its source crosses half supply.
    start_lead = lead + EDGE / 2
    margin = start_lead + 1e-9
    source = [
        "* reference through its source impedance: the early edge, then a train that",
        "* the control block starts once the ring has settled",
        f"Vrefsrc refsrc reftrain PWL({pwl_pulses(EARLY_REF, 0.5 / F_REF, vdd, hold)})",
        f"Vreftrain reftrain 0 PULSE(0 {vdd:g} 1 {EDGE:.4e} {EDGE:.4e} {0.5 / F_REF - EDGE:.6e} {1 / F_REF:.6e})",
    ]
    control = [
        f"stop when time > {hold:.6e}",
        "run",
        f"meas tran hold_last when v(div_main)={half:g} rise=last",
        "let hold_cut = hold_last - 1n",
        f"meas tran hold_prev when v(div_main)={half:g} rise=last to=$&hold_cut",
        "let hold_period = hold_last - hold_prev",
        f"let hold_count = floor((time[length(time) - 1] + {margin:.6e} - hold_last) / hold_period) + 1",
        "let first_feedback = hold_last + hold_count * hold_period",
        f"let reference_start = first_feedback - {start_lead:.6e}",
        f"let run_end = reference_start + {(cycles + 0.1) / F_REF:.6e}",
        "let placed_hold_last = hold_last",
        "let placed_hold_period = hold_period",
        "let placed_first_feedback = first_feedback",
        "let placed_reference_start = reference_start",
        "let placed_run_end = run_end",
        "print placed_hold_last placed_hold_period placed_first_feedback placed_reference_start placed_run_end",
        f"alter @vreftrain[pulse] = [ 0 {vdd:g} $&reference_start {EDGE:.4e} {EDGE:.4e} {0.5 / F_REF - EDGE:.6e} "
        f"{1 / F_REF:.6e} ]",
        "delete all",
        "stop when time > $&run_end",
        "resume",
    ]
    return source, control, hold + margin + (cycles + 2) / F_REF


def placed_times(log):
    """The placed reference's figures from a run's log, each printed once by the control block."""
    names = ("hold_last", "hold_period", "first_feedback", "reference_start", "run_end")
    found = {}
    for line in log.splitlines():
        match = re.match(r"^placed_(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise RunError(f"{match.group(1)} printed twice in the run's log")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"the run's log gives no {', '.join(missing)}")
    if not 0.9 / F_REF < found["hold_period"] < 1.1 / F_REF:
        raise RunError(f"feedback period {found['hold_period'] * 1e9:.3f} ns before the reference started")
    return found


def hunt_control(first_read, last_read, vdd, after=HUNT_AFTER):
    """Control block that reads the DAC code once a reference cycle and ends the run after the hunt's third turn.

    The code and its eighths are read at first_read and every reference
    period after it, up to last_read. A turn is a change of the code's
    direction, as lock.hunt_centre counts it. The residual is read over the
    hunt's last whole period, from its third-last turn to its last, so the run
    ends `after` reads past the one that shows the third turn. A run that never
    turns three times goes on to its own end. Each read stops the run at a
    breakpoint, which shortens the steps just after it, so the cycle offsets
    move by about a ps against the uncut run while the hunt stays the same.
    """
    half = vdd / 2
    code = " + ".join(f"{1 << k}*(v(code{k})[hunt_point] gt {half:g})" for k in range(8))
    eighths = " + ".join(f"(v(sub{k})[hunt_point] gt {half:g})" for k in range(8))
    return [
        f"let hunt_read = {first_read:.9e}",
        "let hunt_previous = -1",
        "let hunt_direction = 0",
        "let hunt_turns = 0",
        "let hunt_reads = 0",
        f"let hunt_left = {after + 1}",
        "let hunt_going = 1",
        "stop when time > $&hunt_read",
        "run",
        "while hunt_going",
        "  let hunt_point = length(time) - 1",
        f"  let hunt_code = {code} + ({eighths})/8",
        "  let hunt_reads = hunt_reads + 1",
        "  if hunt_previous ge 0",
        "    if hunt_code ne hunt_previous",
        "      let hunt_sign = 2*(hunt_code gt hunt_previous) - 1",
        "      if hunt_direction ne 0",
        "        if hunt_sign ne hunt_direction",
        "          let hunt_turns = hunt_turns + 1",
        "        end",
        "      end",
        "      let hunt_direction = hunt_sign",
        "    end",
        "  end",
        "  let hunt_previous = hunt_code",
        "  if hunt_turns ge 3",
        "    let hunt_left = hunt_left - 1",
        "  end",
        f"  let hunt_read = hunt_read + {1 / F_REF:.9e}",
        "  delete all",
        "  if hunt_left le 0",
        "    let hunt_going = 0",
        "  else",
        f"    if hunt_read gt {last_read:.9e}",
        "      let hunt_going = 0",
        "      resume",
        "    else",
        "      stop when time > $&hunt_read",
        "      resume",
        "    end",
        "  end",
        "end",
        "let hunt_end = time[length(time) - 1]",
        "echo \"hunt_stop $&hunt_turns $&hunt_reads $&hunt_end\"",
    ]


def hunt_stop(log):
    """Turns, reads and end time that the hunt control block printed once."""
    lines = [line.split() for line in log.splitlines() if line.startswith("hunt_stop")]
    if len(lines) != 1:
        raise RunError(f"the run's log gives {len(lines)} hunt_stop lines, not one")
    words = lines[0]
    try:
        turns, reads, end = (float(word) for word in words[1:])
    except ValueError:
        raise RunError(f"garbled hunt_stop line: {' '.join(words)}") from None
    if not (turns >= 0 and reads >= 1 and end > 0 and turns == int(turns) and reads == int(reads)):
        raise RunError(f"hunt_stop line out of range: {' '.join(words)}")
    return {"turns": int(turns), "reads": int(reads), "end": end}


def loop_deck(setup, top_name, top_text, models, ref_rises, stop, tmax, saved, data_file, preset, gain=GAIN_LOCKED,
              acq=0, placed=None, control=None):
    vdd = setup["vdd"]
    if placed is None:
        reference = ["* reference through its source impedance",
                     f"Vrefsrc refsrc 0 PWL({pwl_pulses(ref_rises, 0.5 / F_REF, vdd, stop)})"]
        control = control or ["run"]
    else:
        reference, control, stop = placed
    transistor_ring = []
    step_control = []
    if top_name == "nevlock":
        # ngspice drops the truncation tolerance from 7 to 1 for the whole
        # circuit once the logic's d_cosim device is in. The whole transistor
        # top keeps the default of 7 that the oscillator and model benches'
        # ring runs use. Hand runs of the first 30 ns of the transistor run's
        # deck at fast_1p26V_m40C: 1575 points in place of 2418 and 60 in
        # place of 113 s; the main tap's period from 12 ns moved by 0.025%,
        # and by 0.030% with trtol 1 and a 40 ps step limit in place of 20.
        step_control = ["set xtrtol=7"]
        transistor_ring = [
            "* the spine as the clock buffer's load",
            *SPINE_LOAD,
            "* The ring starts from a running ring's state: each phase's drop below vdd",
            "* read at 5 ns of a free run at typ_1p20V_27C, band 4, code 128. With p0",
            "* and p5 alone set, the whole top's operating point failed gmin stepping",
            "* at 8 of 17 codes from 154 to 158 at fast_1p26V_m40C and fell back to",
            "* the slow transient operating point at some; with all ten it converged",
            "* by gmin stepping at all 43 codes tried: 154 to 158 at fast_1p26V_m40C,",
            "* 125 to 131 at typ_1p20V_27C and 168 to 174 at slow_1p14V_125C.",
            "* The bias filter's bypass is closed for the operating point and lets go",
            "* about 1 us into the run, as after a reset.",
            ".ic " + " ".join(f"v(xpll.p{k})={vdd - drop:.3f}" for k, drop in enumerate(RING_START))
            + " v(xpll.xbias.settle)=0",
        ]
    lines = [
        "nevlock closed loop",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {STDCELLS}",
        top_text,
        models,
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *reference,
        "Rref refsrc ref 50",
        "XCref ref vss cparasitic c=50f",
        "Vrst rst_n 0 {vdd}",
        f"Vdivrst divrstsrc 0 PWL(0 0 {DIV_RELEASE:.6e} 0 {DIV_RELEASE + EDGE:.6e} {vdd})",
        "Rdivrst divrstsrc div_rst_n 1k",
        *static_inputs(setup, setup["band"], acq=acq),
        # one logic build for each preset, which every run from that preset shares
        *loop_logic_lines(preset=preset, gain=gain, load_until=DIV_RELEASE, vdd=vdd,
                          folder=Path(setup["logic"]) / f"preset_{preset}"),
        f"Xpll vdd vss ref rst_n div_rst_n spine clk_logic late in_window div_main acq",
        "+ band2 band1 band0 ndiv3 ndiv2 ndiv1 ndiv0",
        "+ code7 code6 code5 code4 code3 code2 code1 code0",
        f"+ sub7 sub6 sub5 sub4 sub3 sub2 sub1 sub0 {top_name}",
        "* next-stage loads",
        "Xload_dm div_main_load div_main vdd vss sg13g2_inv_1",
        "Xload_iw in_window_load in_window vdd vss sg13g2_inv_1",
        *transistor_ring,
        "* A pA-level shunt on every node settles the bias loop's operating point.",
        ".options klu method=trap minbreak=1e-14 rshunt=1e12",
        f".save {' '.join(saved)}",
        f".tran 10p {stop:.6e} 0 {tmax:.3e}",
        ".control",
        "set wr_singlescale",
        "option numdgt=12",
        *step_control,
        *control,
        f"wrdata {data_file} {' '.join(saved)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def free_run(setup, workdir, name, top_name, top_text, models, preset, tmax):
    """Loop deck with the reference held back: ring frequency and first feedback edge."""
    stop = DIV_RELEASE + FREE_PERIODS[top_name] / (N_DIV * F_REF)
    saved = [main_node(top_name), "v(div_main)"]
    run_deck(loop_deck(setup, top_name, top_text, models, list(EARLY_REF), stop, tmax, saved, f"{name}.txt", preset),
             workdir, name)
    table = wave.read_wrdata(workdir / f"{name}.txt", saved)
    half = setup["vdd"] / 2
    main = main_edges(table, setup["vdd"])
    div = edges.crossings(table["time"], table["v(div_main)"], half, "rise")
    div = div[div > DIV_RELEASE]
    if len(div) == 0:
        raise RunError(f"{name}: the divider gave no div_main edge after its reset was released")
    # The transistor ring starts from initial conditions, and its first few
    # periods are short or long by up to 0.6%. The periods from just before the
    # divider's release up to its first edge match those of the closed loop's
    # first cycles to a few tenths of a ps, while an exponential fit over all
    # the periods from the start missed by 1 ps. The fitted ring starts settled.
    before = main[main < div[0]]
    if top_name == "nevlock":
        return edges.mean_frequency(before[before > DIV_RELEASE - 1.5e-9]), float(div[0]), before
    return edges.mean_frequency(before[(before > max(4e-9, div[0] - 9.5e-9)) & (before < div[0] - 1.5e-9)]), \
        float(div[0]), before


def preset_search(setup, workdir, label, top_name, top_text, models, eighths, slope, tmax, tries):
    """Preset in eighths of an LSB that puts the free-running ring on N f_ref."""
    target = setup.get("n_div", N_DIV) * F_REF
    history = []
    for attempt in range(tries):
        eighths = min(max(eighths, 0), 255 * 8 + 7)
        frequency, first, _ = free_run(setup, workdir, f"{label}{attempt}", top_name, top_text, models,
                                       eighths * FRACTION // 8, tmax)
        history.append((eighths / 8, frequency))
        step = int(round(8 * (target - frequency) / slope))
        if step == 0:
            break
        eighths += step
    else:
        eighths = int(round(8 * history[-1][0]))
    return eighths, frequency, first, history


def reference_delay(setup, workdir):
    """Delay from the reference pin to ref_t with the flop's clear released."""
    vdd = setup["vdd"]
    return edge_delay(setup, workdir, "refpath", [
        f"Vrefsrc refsrc 0 PWL(0 0 2n 0 {2e-9 + EDGE:.4e} {vdd} 6n {vdd} {6e-9 + EDGE:.4e} 0)",
        "Rref refsrc ref 50",
        "XCref ref 0 cparasitic c=50f",
        f"Vhalf div_half 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)",
        "Vlow low 0 0",
        "Xref vdd 0 ref div_half ref_t ref_c clk_logic refbuf",
        "Xdet vdd 0 ref_t ref_c low low e1 e2 in_window detector",
        "* the loads that the top level and the logic put on the reference flop's outputs",
        "Xclk clk_load clk_logic vdd 0 sg13g2_inv_1",
        "XWclk clk_logic 0 cparasitic c=20f",
        "XWref_t ref_t 0 cparasitic c=8f",
        "XWref_c ref_c 0 cparasitic c=8f",
    ], "ref", "ref_t", 10e-12)


# ---------------------------------------------------------------- measurements
def main_node(top_name):
    return "v(xpll.main)" if top_name == "nevlock" else PHASE_NODE


def main_edges(table, vdd):
    """Rising edges of the main tap, or of the fitted ring's main phase where the run saved that."""
    if PHASE_NODE in table:
        return edges.phase_times(table["time"], table[PHASE_NODE], 0.2)
    return edges.crossings(table["time"], table["v(xpll.main)"], vdd / 2, "rise")


def offsets_of(table, half, start):
    ref_t = edges.crossings(table["time"], table["v(xpll.ref_t)"], half, "rise")
    div = edges.crossings(table["time"], table["v(div_main)"], half, "rise")
    ref_t = ref_t[ref_t > start - 1e-9]
    if len(ref_t) < 2 or len(div) < 2:
        raise RunError(f"{len(ref_t)} reference and {len(div)} feedback edges: the loop never ran")
    return ref_t, div, lock.cycle_offsets(ref_t, div)


def assess_settling(table, start, stop, vdd):
    half = vdd / 2
    time = table["time"]
    ref_t, div, offsets = offsets_of(table, half, start)
    main = main_edges(table, vdd)
    reads = np.clip(ref_t + 0.5 / F_REF, time[0], time[-1])
    flags = (np.interp(reads, time, table["v(in_window)"]) > half).astype(int)
    window_start = stop - LOCK_SPAN
    verdict = lock.assess_lock(ref_t, div, main, flags, F_REF, N_DIV, window_start, stop - 0.5 / F_REF)
    try:
        settle = lock.settle_time(offsets, ref_t, SETTLE_TOL)
    except MeasureError as failure:
        verdict["reasons"].append(f"offset not settled: {failure}")
        verdict["locked"] = False
        settle = None
    in_span = (main > window_start) & (main < stop)
    spur_dbc = spur.reference_spur_dbc(main[in_span], F_REF, N_DIV * F_REF)
    return {"verdict": verdict, "offsets": offsets, "times": ref_t, "settle": settle, "spur_dbc": spur_dbc}


def assess_check(table, start, stop, vdd):
    """Cycles on transistors: right count, window held, an approach to a lock point, sampler of the right sign."""
    half = vdd / 2
    time = table["time"]
    ref_t, div, offsets = offsets_of(table, half, start)
    main = edges.crossings(time, table["v(xpll.main)"], half, "rise")
    div = div[div > start - 2e-9]
    counts = [int(np.count_nonzero((main > a) & (main <= b))) for a, b in zip(div[:-1], div[1:])]
    reads = ref_t + 0.5 / F_REF
    reads = reads[reads < time[-1]]
    decisions = (np.interp(reads, time, table["v(late)"]) > half).astype(int)
    flags = (np.interp(reads, time, table["v(in_window)"]) > half).astype(int)
    power_mw = power.average_power_mw(time, table["i(vdd)"], vdd, ref_t[len(ref_t) // 2], min(stop, time[-1]))
    spine = edges.crossings(time, table["v(spine)"], half, "rise")
    spur_end = ref_t[CHECK_CYCLES] if len(ref_t) > CHECK_CYCLES else time[-1]
    spine_span = spine[(spine >= spur_end - SPUR_CYCLES / F_REF) & (spine < spur_end)]
    spur_dbc = spur.reference_spur_dbc(spine_span, F_REF, N_DIV * F_REF)
    spine_rise, spine_fall = edge_times_20_80(time, table["v(spine)"], vdd, ref_t[len(ref_t) // 2])
    spacing = tap_spacing(edges.crossings(time, table["v(xpll.lead)"], half, "rise"), main,
                          edges.crossings(time, table["v(xpll.lag)"], half, "rise"), ref_t[len(ref_t) // 2])
    count_ok = len(counts) >= CHECK_CYCLES - 1 and all(c == N_DIV for c in counts)
    window_ok = len(flags) >= CHECK_CYCLES - 1 and bool(np.all(flags == 1))
    fit = lock.approach(offsets)
    distance = np.abs(offsets - fit["lock"])
    approach_ok = (fit["ratio"] <= CHECK_RATIO and fit["rms"] <= CHECK_RMS
                   and distance[-1] <= 0.5 * distance[0])
    sampler_ok = all((d == 1 if o > SAMPLER_BAND else d == 0) for d, o in zip(decisions, offsets)
                     if abs(o) > SAMPLER_BAND)
    return {"counts": counts, "offsets": offsets, "decisions": decisions, "flags": flags, "times": ref_t,
            "fit": fit, "count_ok": count_ok, "window_ok": window_ok, "approach_ok": approach_ok,
            "sampler_ok": sampler_ok, "power_mw": power_mw, "spur_dbc": spur_dbc, "spine_rise": spine_rise,
            "spine_fall": spine_fall, "spacing": spacing, "frequency": edges.mean_frequency(main[main > start])}


def edge_times_20_80(time, signal, vdd, after):
    """Mean 20 to 80% rise and 80 to 20% fall times of a clock after a given time."""
    low_rise = edges.crossings(time, signal, 0.2 * vdd, "rise")
    high_rise = edges.crossings(time, signal, 0.8 * vdd, "rise")
    high_fall = edges.crossings(time, signal, 0.8 * vdd, "fall")
    low_fall = edges.crossings(time, signal, 0.2 * vdd, "fall")
    rises = [high_rise[high_rise > t][0] - t for t in low_rise[low_rise > after] if np.any(high_rise > t)]
    falls = [low_fall[low_fall > t][0] - t for t in high_fall[high_fall > after] if np.any(low_fall > t)]
    if len(rises) < 3 or len(falls) < 3:
        raise RunError(f"{len(rises)} rises and {len(falls)} falls to time, at least 3 of each are needed")
    return float(np.mean(rises)), float(np.mean(falls))


def tap_spacing(lead, main, lag, after):
    """Mean lead-to-main and main-to-lag delays of the rising edges, each main edge with its own neighbours."""
    main = np.asarray(main)
    main = main[main > after]
    lead = np.asarray(lead)
    lag = np.asarray(lag)
    early, late = [], []
    for index in range(len(main) - 1):
        before = lead[(lead < main[index]) & (lead > main[index] - (main[index + 1] - main[index]))]
        behind = lag[(lag > main[index]) & (lag < main[index + 1])]
        if len(before) != 1 or len(behind) != 1:
            raise RunError(f"main edge at {main[index]:.4e} s has {len(before)} lead and {len(behind)} lag "
                           "edges within a period")
        early.append(main[index] - before[0])
        late.append(behind[0] - main[index])
    if len(early) < 3:
        raise RunError(f"{len(early)} main edges to space the taps against, at least 3 are needed")
    period = float(np.mean(np.diff(main)))
    return {"lead_main": float(np.mean(early)), "main_lag": float(np.mean(late)), "period": period}


def plot(settling, start, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.plot((settling["times"][: len(settling["offsets"])] - start) * 1e6, settling["offsets"] * 1e12, ".-",
              markersize=3)
    axis.set_xlabel("time from the first reference edge (us)")
    axis.set_ylabel("div_main - ref_t (ps)")
    axis.set_title(f"Lock transient, settling run, schematic, {corner}, N = {N_DIV}")
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=90)



# ---------------------------------------------------------------- the two runs
def run_setup(setup, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches/lib/spiceinit", folder / ".spiceinit")
    return dict(setup, workdir=folder)


def settling_run(setup, folder, models, code, slope, delay_ref, searched):
    """Behavioural ring and divider fitted to this corner, every other block on transistors."""
    setup = run_setup(setup, folder)
    top = settling_top(setup["vdd"])
    try:
        eighths, frequency, first, history = preset_search(
            setup, folder, "preset", "nevlock_settling", top, models, int(round(8 * code)), slope, SETTLE_TMAX,
            PRESET_TRIES)
    except BaseException as failure:
        searched.set_exception(failure)
        raise
    searched.set_result((eighths, history))
    start = first - SETTLE_ERROR - delay_ref
    rises = list(EARLY_REF) + [start + k / F_REF for k in range(int(SETTLE_TIME * F_REF) + 1)]
    stop = start + SETTLE_TIME
    run_deck(loop_deck(setup, "nevlock_settling", top, models, rises, stop, SETTLE_TMAX, SETTLE_SAVED, "settle.txt",
                       eighths * FRACTION // 8), folder, "settle", background=True)
    result = assess_settling(wave.read_wrdata(folder / "settle.txt", SETTLE_SAVED), start, stop, setup["vdd"])
    result["eighths"] = eighths
    return result, (start, history)


def transistor_free_run(setup, folder, eighths):
    """Whole transistor top from the fit's preset with the reference held back."""
    setup = run_setup(setup, folder)
    top = (ROOT / "ip" / "nevlock.sp").read_text()
    return free_run(setup, folder, "preset0", "nevlock", top, "", eighths * FRACTION // 8, 20e-12)


def transistor_preset(free, searched, slope):
    """Preset in eighths of an LSB for the transistor top.

    The settling deck's search gives the code that puts the fitted ring on
    N f_ref through the transistor control path. The two decks' free runs at
    the fit's code give the transistor top's offset from the fitted ring,
    and the search's last two codes give the local slope.
    """
    frequency = free[0]
    eighths, history = searched
    target = N_DIV * F_REF
    offset = frequency - history[0][1]
    local = slope
    if len(history) >= 2:
        (c0, f0), (c1, f1) = history[-2], history[-1]
        if c1 != c0 and (f1 - f0) / (c1 - c0) > 0:
            local = (f1 - f0) / (c1 - c0)
    code = history[-1][0] + (target - offset - history[-1][1]) / local
    return min(max(int(round(8 * code)), 0), 255 * 8 + 7), local


def transistor_run(setup, folder, eighths, delay_ref):
    """Every block on transistors for CHECK_CYCLES reference cycles from near lock.

    The ring and divider run for CHECK_HOLD first, so that the ring's start-up
    has settled, and the deck starts the reference CHECK_ERROR ahead of the
    feedback edge that the last divider period predicts.
    """
    setup = run_setup(setup, folder)
    top = (ROOT / "ip" / "nevlock.sp").read_text()
    placed = placed_reference(setup["vdd"], CHECK_HOLD, CHECK_ERROR + delay_ref, CHECK_CYCLES)
    log = run_deck(loop_deck(setup, "nevlock", top, "", [], 0.0, 20e-12, CHECK_SAVED, "check.txt",
                             eighths * FRACTION // 8, placed=placed), folder, "check")
    times = placed_times(log)
    start, stop = times["reference_start"], times["run_end"]
    table = wave.read_wrdata(folder / "check.txt", CHECK_SAVED)
    first_offset = offsets_of(table, setup["vdd"] / 2, start)[2][0]
    if abs(first_offset - CHECK_ERROR) > CHECK_PLACE:
        raise RunError(f"the transistor run's first offset is {first_offset * 1e12:.0f} ps, placed at "
                       f"{CHECK_ERROR * 1e12:.0f} ps")
    result = assess_check(table, start, stop, setup["vdd"])
    result["eighths"] = eighths
    result["placed"] = times
    return result


def preset_current(setup, folder, eighths):
    """I_ctl at a preset in eighths of an LSB, from the control path's operating point at its two codes."""
    setup = run_setup(setup, folder)
    code = eighths // 8
    codes = [code, code + 1] if code < 255 else [code - 1, code]
    points = control_currents(setup, folder, codes)
    fraction = (eighths - 8 * codes[0]) / 8
    return points[codes[0]][0] + fraction * (points[codes[1]][0] - points[codes[0]][0])



def power_run(setup, folder, band, code):
    """Every block on transistors at N = 12 with the reference held back: supply power near 600 MHz."""
    setup = run_setup(setup, folder)
    setup.update(band=band, n_div=POWER_N)
    top = (ROOT / "ip" / "nevlock.sp").read_text()
    stop = DIV_RELEASE + POWER_SPAN
    saved = ["v(xpll.main)", "i(vdd)"]
    run_deck(loop_deck(setup, "nevlock", top, "", list(EARLY_REF), stop, 20e-12, saved, "power.txt",
                       int(round(8 * code)) * FRACTION // 8), folder, "power", background=True)
    table = wave.read_wrdata(folder / "power.txt", saved)
    main = edges.crossings(table["time"], table["v(xpll.main)"], setup["vdd"] / 2, "rise")
    frequency = edges.mean_frequency(main[main > DIV_RELEASE + 2e-9])
    return power.average_power_mw(table["time"], table["i(vdd)"], setup["vdd"], DIV_RELEASE + 2e-9,
                                  min(stop, table["time"][-1])), frequency


def acquire_run(setup, folder, models, eighths, delay_ref, offset_lsb):
    """Settling deck at the acquisition gain with the acquisition leg on, preset offset_lsb from lock."""
    setup = run_setup(setup, folder)
    top = settling_top(setup["vdd"])
    start_code = eighths + 8 * offset_lsb
    frequency, first, _ = free_run(setup, folder, "start", "nevlock_settling", top, models,
                                   start_code * FRACTION // 8, SETTLE_TMAX)
    start = first - delay_ref
    rises = list(EARLY_REF) + [start + k / F_REF for k in range(int(ACQUIRE_TIME * F_REF) + 1)]
    stop = start + ACQUIRE_TIME
    saved = ["v(xpll.ref_t)", "v(div_main)", "v(clk_logic)"] + [f"v(code{k})" for k in range(8)] + \
            [f"v(sub{k})" for k in range(8)]
    control = hunt_control(start + 0.75 / F_REF, stop - 1 / F_REF, setup["vdd"])
    log = run_deck(loop_deck(setup, "nevlock_settling", top, models, rises, stop, SETTLE_TMAX, saved, "acquire.txt",
                             start_code * FRACTION // 8, gain=ACQUIRE_GAIN, acq=1, control=control),
                   folder, "acquire", background=True)
    ended = hunt_stop(log)
    table = wave.read_wrdata(folder / "acquire.txt", saved)
    half = setup["vdd"] / 2
    time = table["time"]
    clocks = edges.crossings(time, table["v(clk_logic)"], half, "rise")
    reads = clocks[clocks > start] + 5e-9
    reads = reads[reads < time[-1]]
    if len(reads) < 8:
        raise RunError(f"{folder.name}: too few logic clocks to read the DAC code")
    codes = dac_codes(table, reads, setup["vdd"])
    hunt = lock.hunt_centre(codes.tolist())
    if ended["turns"] < 3 and time[-1] < stop - 1e-12:
        raise RunError(f"{folder.name}: the run ended at {time[-1] * 1e6:.3f} us after {ended['turns']} turns")
    ref_t, div, offsets = offsets_of(table, half, start)
    return {"start": start_code / 8, "final": hunt["mean"], "offsets": offsets,
            "hunt_start": float(reads[hunt["start"]] - start), "cycles": hunt["cycles"],
            "swing": (hunt["low"], hunt["high"]), "end": float(time[-1] - start), "turns": ended["turns"]}


def dac_codes(table, reads, vdd):
    """The DAC's code in LSB, integer lines plus eighths, at each read time."""
    half = vdd / 2
    time = table["time"]
    codes = []
    for read in reads:
        code = sum(int(np.interp(read, time, table[f"v(code{k})"]) > half) << k for k in range(8))
        eighths = sum(int(np.interp(read, time, table[f"v(sub{k})"]) > half) for k in range(8))
        codes.append(code + eighths / 8)
    return np.array(codes)


def behavioural_lane(setup, workdir, models, code, slope, delay_ref, searched):
    """Preset search and settling run on the fitted ring."""
    settling, (start, history) = settling_run(setup, workdir / "settling", models, code, slope, delay_ref,
                                              searched)
    return settling, start, history


def power_lane(setup, workdir, control, mid, slope_law):
    """Band and code by the fitted power law, then the 600 MHz power run."""
    power_setup = run_setup(setup, workdir / "band_power")
    band_power, mid = choose_band(power_setup, workdir / "band_power", POWER_N * F_REF, control, mid)
    code_power = power_code(control, mid[band_power], POWER_N * F_REF, slope_law)
    return power_run(setup, workdir / "power", band_power, code_power)


def slope_codes(codes, code):
    """The two measured codes either side of code from which the model reads its local slope.

    The pair is the one pll.local_slope takes from the model bench's code
    list: a code on a listed point pairs with the point below it, and a code
    past either end with the end pair.
    """
    codes = sorted(codes)
    if len(codes) < 2 or len(set(codes)) != len(codes):
        raise RunError(f"the model's codes {codes} need two or more distinct points")
    if not math.isfinite(code):
        raise RunError(f"code {code!r} is not a number")
    index = int(np.clip(np.searchsorted(codes, code) - 1, 0, len(codes) - 2))
    return codes[index], codes[index + 1]


def ring_pair(bench, model_setup, temp, band, pair, currents):
    """Ring frequency at the band and the pair's two codes, planned as the model bench's tuning table plans them.

    The code nearer the middle of the list runs first from the rough guess
    with room to spare, and the other takes its guess from that reading, so
    with code 128 in the pair both readings are the model bench's own.
    """
    middle = bench.CODES[len(bench.CODES) // 2]
    first, second = sorted(pair, key=lambda code: (abs(code - middle), code))
    found = bench.ring_points(model_setup, temp, f"ring_{temp}_first", [(band, first)], currents,
                              bench.band_guess, bench.FIRST_STRETCH)
    row = {first: found[(band, first)]}
    found = bench.ring_points(model_setup, temp, f"ring_{temp}", [(band, second)], currents,
                              lambda b, c: bench.scaled_guess(row, currents, c), bench.RING_STRETCH)
    row[second] = found[(band, second)]
    return dict(sorted(row.items()))


def model_measurement(setup, folder, corner, band, code):
    """The model bench's block figures that the phase-step prediction reads, at this corner.

    They are the DAC's currents, the ring at the transistor run's band and the
    two listed codes either side of its code, the pump, and the detector
    sweep without the sampler's threshold search.
    """
    if STOPPING.is_set():
        raise RunError("the model measurement was not started, since another run failed")
    folder.mkdir(parents=True, exist_ok=True)
    bench = model_bench()
    # One ngspice run at a time, since the measurement takes one of the bench's workers.
    bench.WORKERS = 1
    started = clock.monotonic()
    temp = header_temp(setup["header"])
    model_setup = {"header": str(setup["header"]), "netlist": str(setup["netlist"]), "workdir": str(folder),
                   "corner": corner or "unnamed", "temp": temp, "vdd": setup["vdd"]}
    try:
        currents, voltages = bench.dac_currents(model_setup, temp)
        pair = slope_codes(currents, code)
        row = ring_pair(bench, model_setup, temp, band, pair, currents)
        pump = bench.pump_currents(model_setup, temp, voltages[128])
        pump["i_ctl"] = currents[128]
        window = 1 / (5 * N_DIV * F_REF)
        sweep = bench.detector_sweep(model_setup, temp, voltages[128], window, threshold=False)
        params = {"corner": model_setup["corner"], "kind": "schematic", "source": "benches/model.py",
                  "temp": temp, "f_ref_hz": F_REF, "codes": list(pair), "tuning": {str(temp): {band: row}},
                  "currents": {str(temp): currents}, "vctl": voltages, "pump": pump,
                  "detector": {"gain": sweep["gain"], "offsets": sweep["offsets"], "averages": sweep["averages"]}}
        (folder / "model_params.json").write_text(json.dumps(params, indent=1, default=float) + "\n")
    except (bench.BenchError, ModelError) as failure:
        raise RunError(f"model measurement: {failure}") from None
    finally:
        with RUN_TIMES_LOCK:
            for deck, seconds in sorted(bench.DECK_CPU.items()):
                RUN_TIMES.append((f"model/{deck}", seconds / 60, float("nan")))
            RUN_TIMES.append(("model/measure", sum(bench.DECK_CPU.values()) / 60, (clock.monotonic() - started) / 60))
    return params


def model_agreement(params, band, check, check_current):
    """The model's share of the transistor run's phase step, started from that run's state.

    The model starts at the transistor run's first offset with the run's own
    frequency offset, the drift a cycle that holds the run's fitted lock
    point against its fitted share. Its per-cycle map follows the detector
    sweep between its points, and its offsets are fitted as the run's are.
    """
    try:
        small = model_bench().phase_step_share(params, band, check["eighths"] / 8, N_DIV, check_current)
        detector = params["detector"]
        removed = step.correction(detector["offsets"], detector["averages"], detector["gain"], small, 1 / F_REF)
        transistor = 1 - check["fit"]["ratio"]
        drift = transistor * check["fit"]["lock"]
        share, fit = step.model_share(check["offsets"][0], drift, removed, len(check["offsets"]))
        error = step.error_pct(share, transistor)
        later = lock.approach(check["offsets"][1:])
        table = pll.tuning(params, params["temp"])
        code = table.code_for(band, N_DIV * F_REF)
        codes = [int(c) for c in table.bands[band][0]]
    except (ModelError, KeyError, TypeError) as failure:
        raise RunError(f"model prediction: {failure!r}") from None
    return {"small": small, "share": share, "lock": fit["lock"], "drift": drift, "transistor": transistor,
            "error": error, "later": later, "code": code, "codes": codes}


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise RunError("no values to pick the worst from")
    return max(values, key=abs)


def worker_count(corner, environ=None, affinity=None):
    """Parallel runs for this corner: the plan's count, or LOOP_WORKERS if lower, cut to the cores given.

    signoff marks every command bench as a one-core job through
    OMP_NUM_THREADS=1. The loop bench ignores that mark and is cut only by the
    process's cores, because at the typical corner it is the sign-off's
    longest job and one worker would double the whole run's wall time.
    """
    environ = {name: value for name, value in (os.environ if environ is None else environ).items()
               if name != "OMP_NUM_THREADS"}
    planned = WORKERS["extra" if corner == ACQUIRE_CORNER else "other"]
    text = environ.get("LOOP_WORKERS", "").strip()
    if text:
        if not text.isdigit() or int(text) < 1:
            raise RunError(f"LOOP_WORKERS={text!r} is not a positive worker count")
        planned = min(planned, int(text))
    try:
        return bench_workers(planned, environ=environ, affinity=affinity)
    except CoresError as failure:
        raise RunError(str(failure)) from None


def closed_loop_runs(setup, workdir, control, band, mid, near, target, corner):
    """Ring fit, divider timing and reference path, then the transistor and behavioural runs side by side.

    The transistor top's free run starts as soon as the fit and the
    reference path are known, and the settling deck's preset search once the
    divider's timing is in. The transistor run, the longest, starts when both
    are done, and the settling run, the acquisition runs and the power run
    take whichever worker is free. A failed run ends the others at once.
    """
    vdd = setup["vdd"]
    workers = worker_count(corner)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        try:
            fit_job = pool.submit(characterise, run_setup(setup, workdir / "fit"), workdir / "fit",
                                  [(band, control[c][0]) for c in FIT_CODES])
            timing_job = pool.submit(divider_timing, run_setup(setup, workdir / "timing"), workdir / "timing",
                                     band, near)
            measured = fit_job.result()
            points = {code: result for code, result in zip(FIT_CODES, measured)}
            fit = fit_ring(points, vdd)
            code = code_for(points, target)
            slope = (points[255]["frequency"] - points[0]["frequency"]) / 255
            fit_eighths = min(max(int(round(8 * code)), 0), 255 * 8 + 7)
            delay_ref = pool.submit(reference_delay, run_setup(setup, workdir / "refpath"),
                                    workdir / "refpath").result()
            free_job = pool.submit(transistor_free_run, setup, workdir / "transistor", fit_eighths)
            timing = timing_job.result()
            models = fitted_models(fit, timing, control_capacitors(setup["netlist"]))
            searched = Future()
            lane_job = pool.submit(behavioural_lane, setup, workdir, models, code, slope, delay_ref, searched)
            free = free_job.result()
            search_eighths, search_history = searched.result()
            check_eighths, local = transistor_preset(free, (search_eighths, search_history), slope)
            check_job = pool.submit(transistor_run, setup, workdir / "transistor", check_eighths, delay_ref)
            acquire_jobs = {}
            if corner == ACQUIRE_CORNER:
                acquire_jobs = {direction: pool.submit(acquire_run, setup, workdir / f"acquire_{direction}", models,
                                                       search_eighths, delay_ref, sign * ACQUIRE_LSB)
                                for direction, sign in (("up", 1), ("down", -1))}
            power_job = None
            if corner == POWER_CORNER:
                power_job = pool.submit(power_lane, setup, workdir, control, mid, fit["slope"])
            current_job = pool.submit(preset_current, setup, workdir / "control_preset", check_eighths)
            model_job = pool.submit(model_measurement, setup, workdir / "model", corner, band, check_eighths / 8)
            settling, start, history = lane_job.result()
            check = check_job.result()
            acquired = None
            if acquire_jobs:
                acquired = ({direction: job.result() for direction, job in acquire_jobs.items()}, search_eighths)
            power_n12 = power_job.result() if power_job else None
            check_current = current_job.result()
            params = model_job.result()
            history_t = [(fit_eighths / 8, free[0]), (check_eighths / 8, None)]
        except BaseException:
            stop_runs()
            raise
    return (fit, timing, delay_ref, check_eighths, settling, start, history, acquired, power_n12, check, history_t,
            check_current, local, params)


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", type=Path, default=os.environ.get("NEVLOCK_PLOT"))
    args = parser.parse_args(argv)

    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        sys.exit(f"loop.py: environment variable {missing} is not set")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches/lib/spiceinit", workdir / ".spiceinit")
    vdd = header_vdd(header)
    setup = {"header": header, "netlist": netlist, "vdd": vdd, "workdir": workdir, "logic": workdir / "logic"}
    target = N_DIV * F_REF
    started = clock.monotonic()

    try:
        # ring and control path on transistors
        control = control_currents(setup, workdir, FIT_CODES)
        band, mid = choose_band(setup, workdir, target, control)
        setup["band"] = band
        # The divider's timing needs only a current near the target's; the
        # power law's usual slope of 0.75 gives it from the mid-code point.
        near = control[128][0] * (target / mid[band]) ** (1 / 0.75)

        runs = closed_loop_runs(setup, workdir, control, band, mid, near, target, corner)
        (fit, timing, delay_ref, check_eighths, settling, start, history, acquired, power_n12, check, history_t,
         check_current, local, params) = runs
        if check["eighths"] != check_eighths:
            raise RunError(f"the transistor run preset {check['eighths']} eighths, not {check_eighths}")
        fit_s = lock.approach(settling["offsets"][:CHECK_CYCLES + 1])
        agreement = model_agreement(params, band, check, check_current)
    except (RunError, MeasureError, CosimError) as failure:
        sys.exit(f"loop.py: {failure}")

    verdict = settling["verdict"]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    settle_us = (settling["settle"] - start) * 1e6 if settling["settle"] is not None else float("nan")
    print(f"# band {band}; mid-code frequencies (MHz): "
          + ", ".join(f"{b}: {f / 1e6:.1f}" for b, f in sorted(mid.items())))
    print(f"# ring fit: f0 {fit['f0'] / 1e6:.2f} MHz at {fit['i0'] * 1e6:.2f} uA, slope {fit['slope']:.3f}, "
          f"residual {100 * fit['residual']:.2f}%; reference path {delay_ref * 1e12:.1f} ps")
    print(f"# divider on transistors at {1e-6 / timing['period']:.1f} MHz, from div_main (ps): div_lead "
          f"{timing['lead'] * 1e12:.1f}, div_lag {timing['lag'] * 1e12:.1f}, div_half {timing['half_rise'] * 1e12:.0f} to "
          f"{timing['half_fall'] * 1e12:.0f}; main tap to div_main {timing['main'] * 1e12:.1f}; 20 to 80% rise of "
          f"div_lead, div_main, div_lag {timing['rise_lead'] * 1e12:.0f}, {timing['rise_main'] * 1e12:.0f}, "
          f"{timing['rise_lag'] * 1e12:.0f}")
    for code_value, freq in history:
        print(f"# settling preset code {code_value:.3f}: {freq / 1e6:.4f} MHz")
    (fit_code, free_freq), (check_code, _) = history_t
    print(f"# transistor free run at the fit's code {fit_code:.3f}: {free_freq / 1e6:.4f} MHz, read from 1.5 ns before the divider's release to its first edge"
          f"; offset from the settling deck at that code {(free_freq - history[0][1]) / 1e6:+.4f} MHz")
    placed = check["placed"]
    held = N_DIV / placed["hold_period"]
    print(f"# transistor preset code {check_code:.3f} from the settling search's last code and a local slope of "
          f"{local / 1e6:.4f} MHz per LSB")
    print(f"# transistor run: reference held for {placed['reference_start'] * 1e9:.1f} ns and started "
          f"{CHECK_ERROR * 1e12:.0f} ps ahead of the feedback edge predicted at {placed['first_feedback'] * 1e9:.3f} ns; "
          f"the free ring's main at {held / 1e6:.4f} MHz ({(held / (N_DIV * F_REF) - 1) * 1e6:+.0f} ppm) over the "
          f"divider period ending at {placed['hold_last'] * 1e9:.3f} ns")
    for reason in verdict["reasons"]:
        print(f"# settling run: {reason}")
    fit_t = check["fit"]
    spacing = check["spacing"]
    print("# transistor run counts " + " ".join(str(c) for c in check["counts"]))
    print("# transistor run offsets (ps) " + " ".join(f"{o * 1e12:.1f}" for o in check["offsets"]))
    print("# transistor run decisions " + " ".join(str(d) for d in check["decisions"]))
    print("# transistor run in_window " + " ".join(str(f) for f in check["flags"]))
    print(f"# approach fits, lock point and ratio a cycle: transistor run {fit_t['lock'] * 1e12:.1f} ps, "
          f"{fit_t['ratio']:.3f} (rms {fit_t['rms'] * 1e12:.2f} ps); settling run over its first "
          f"{CHECK_CYCLES + 1} cycles {fit_s['lock'] * 1e12:.1f} ps, {fit_s['ratio']:.3f} (rms {fit_s['rms'] * 1e12:.2f} ps)")
    print(f"# transistor run case: band {band}, N = {N_DIV}, preset code {check['eighths'] / 8:.3f}, "
          f"I_ctl {check_current * 1e6:.2f} uA at the preset, main {check['frequency'] / 1e6:.3f} MHz, "
          f"a {CHECK_ERROR * 1e12:.0f} ps phase step at the locked gains")
    print(f"# taps in the transistor run: lead to main {spacing['lead_main'] * 1e12:.1f} ps, main to lag "
          f"{spacing['main_lag'] * 1e12:.1f} ps, period {spacing['period'] * 1e12:.1f} ps")
    print(f"# spine in the transistor run: 20 to 80% rise {check['spine_rise'] * 1e12:.1f} ps, "
          f"80 to 20% fall {check['spine_fall'] * 1e12:.1f} ps")
    settled_locked = verdict["locked"]
    transistor_ok = check["count_ok"] and check["window_ok"] and check["approach_ok"] and check["sampler_ok"]
    print(f"locked = {1 if settled_locked and transistor_ok else 0}")
    print(f"settling_locked = {1 if settled_locked else 0}")
    print(f"transistor_count_ok = {1 if check['count_ok'] else 0}")
    print(f"transistor_window_ok = {1 if check['window_ok'] else 0}")
    print(f"transistor_approach_ok = {1 if check['approach_ok'] else 0}")
    print(f"transistor_sampler_ok = {1 if check['sampler_ok'] else 0}")
    print(f"transistor_ratio = {fit_t['ratio']:.3f}")
    print(f"transistor_share_removed = {1 - fit_t['ratio']:.3f}")
    print(f"transistor_lock_ps = {fit_t['lock'] * 1e12:.1f}")
    print(f"transistor_band = {band}")
    print(f"transistor_n_div = {N_DIV}")
    print(f"transistor_code = {check['eighths'] / 8:.3f}")
    print(f"transistor_ictl_ua = {check_current * 1e6:.3f}")
    print(f"transistor_freq_mhz = {check['frequency'] / 1e6:.4f}")
    print(f"transistor_held_freq_mhz = {held / 1e6:.4f}")
    print(f"settling_share_removed = {1 - fit_s['ratio']:.3f}")
    print(f"lock_point_gap_ps = {(fit_t['lock'] - verdict['offset_mean_ps'] * 1e-12) * 1e12:.1f}")
    print(f"lead_to_main_ps = {spacing['lead_main'] * 1e12:.1f}")
    print(f"main_to_lag_ps = {spacing['main_lag'] * 1e12:.1f}")
    print(f"div_lead_ps = {timing['lead'] * 1e12:.1f}")
    print(f"div_lag_ps = {timing['lag'] * 1e12:.1f}")
    print(f"div_lead_rise_ps = {timing['rise_lead'] * 1e12:.1f}")
    print(f"div_main_rise_ps = {timing['rise_main'] * 1e12:.1f}")
    print(f"div_lag_rise_ps = {timing['rise_lag'] * 1e12:.1f}")
    print(f"spine_rise_ps = {check['spine_rise'] * 1e12:.1f}")
    print(f"spine_fall_ps = {check['spine_fall'] * 1e12:.1f}")
    print(f"settle_us = {settle_us:.3f}")
    print(f"initial_offset_ps = {settling['offsets'][0] * 1e12:.1f}")
    print(f"final_offset_ps = {verdict['offset_mean_ps']:.2f}")
    print(f"offset_span_ps = {verdict['offset_span_ps']:.2f}")
    print(f"freq_error_ppm = {verdict['freq_error_ppm']:.2f}")
    spurs = {"settling run, fitted ring's main edges over its last "
             f"{LOCK_SPAN * 1e6:.1f} us": settling["spur_dbc"],
             f"transistor run, spine edges over its last {SPUR_CYCLES} cycles": check["spur_dbc"]}
    for label, value in spurs.items():
        print(f"# reference spur, {label}: {value:.2f} dBc")
    print(f"spur_settling_dbc = {settling['spur_dbc']:.2f}")
    print(f"spur_transistor_dbc = {check['spur_dbc']:.2f}")
    try:
        worst_spur = spur.larger_spur(spurs)
    except MeasureError as failure:
        sys.exit(f"loop.py: {failure}")
    print(f"# spur_dbc from the {worst_spur[0]}")
    print(f"spur_dbc = {worst_spur[1]:.2f}")
    print(f"# model's phase step at band {band}, code {check['eighths'] / 8:.3f}, N = {N_DIV}, I_ctl "
          f"{check_current * 1e6:.2f} uA: small-signal share {agreement['small']:.3f}; from the transistor run's "
          f"first offset {check['offsets'][0] * 1e12:.1f} ps and its drift of {agreement['drift'] * 1e12:.2f} ps a "
          f"cycle ({-agreement['drift'] * F_REF * 1e6:+.1f} ppm), share {agreement['share']:.3f} with its lock point at "
          f"{agreement['lock'] * 1e12:.1f} ps; the model's own lock code in band {band}, from its codes "
          f"{' and '.join(str(c) for c in agreement['codes'])}, is {agreement['code']:.2f} (model on schematic block "
          "figures)")
    later = agreement["later"]
    print(f"# transistor run fitted from its second offset on: share {1 - later['ratio']:.3f}, lock point "
          f"{later['lock'] * 1e12:.1f} ps, rms {later['rms'] * 1e12:.2f} ps (for comparison only, not judged)")
    print(f"model_share_small_signal = {agreement['small']:.4f}")
    print(f"model_share = {agreement['share']:.4f}")
    print(f"transistor_share = {agreement['transistor']:.4f}")
    print(f"model_error_pct = {agreement['error']:.1f}")
    print(f"power_n{N_DIV}_mw = {check['power_mw']:.3f}")
    if power_n12 is not None:
        power_value, frequency_n12 = power_n12
        print(f"# power at N = {N_DIV} in the transistor run {check['power_mw']:.3f} mW; at N = {POWER_N}, "
              f"{frequency_n12 / 1e6:.1f} MHz, {power_value:.3f} mW")
        print(f"power_n{POWER_N}_mw = {power_value:.3f}")
        print(f"power_mw = {worst_magnitude([check['power_mw'], power_value]):.3f}")
    else:
        print(f"# no N = {POWER_N} power run at {corner}: the specification gives power at {POWER_CORNER} only")
        print(f"power_mw = {check['power_mw']:.3f}")
    print(f"preset_band = {band}")
    print(f"preset_code = {settling['eighths'] / 8:.3f}")
    if acquired:
        report_acquire(*acquired)
    for name, cpu_run, wall_run in sorted(RUN_TIMES):
        wall_text = f", {wall_run:.2f} min on the wall" if math.isfinite(wall_run) else ""
        print(f"# run {name}: {cpu_run:.2f} CPU-min{wall_text}")
    print(f"# workers: {worker_count(corner)}")
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    print(f"wall_min = {(clock.monotonic() - started) / 60:.2f}")
    if args.plot:
        args.plot.parent.mkdir(parents=True, exist_ok=True)
        plot(settling, start, args.plot, corner)


def report_acquire(runs, eighths):
    residuals = {}
    for direction, run in runs.items():
        residuals[direction] = run["final"] - eighths / 8
        low, high = run["swing"]
        print(f"# acquisition {direction}: preset {run['start']:.3f}, lock code {eighths / 8:.3f}; the code's mean "
              f"over the hunt's last whole period ({run['cycles']} cycles from {run['hunt_start'] * 1e6:.3f} us) "
              f"{run['final']:.3f}, from {low:.3f} to {high:.3f}; run ended at {run['end'] * 1e6:.3f} us after "
              f"{run['turns']} turns; offsets (ps) "
              + " ".join(f"{o * 1e12:.0f}" for o in run["offsets"]))
    print("# acquire_residual_lsb and acquire_swing_lsb read the hunt's last whole period, "
          "mean against the settling search's lock code, and span")
    print(f"acquire_swing_lsb = {max(run['swing'][1] - run['swing'][0] for run in runs.values()):.3f}")
    print(f"acquire_up_residual_lsb = {residuals['up']:.3f}")
    print(f"acquire_down_residual_lsb = {residuals['down']:.3f}")
    print(f"acquire_residual_lsb = {abs(worst_magnitude(residuals.values())):.3f}")


def header_temp(header):
    """The corner's temperature, from signoff's environment or the header's .temp line."""
    if os.environ.get("SIGNOFF_TEMP"):
        value = float(os.environ["SIGNOFF_TEMP"])
        return int(value) if value == int(value) else value
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            value = float(words[1])
            return int(value) if value == int(value) else value
    raise RunError(f"no .temp line in {header}")


def header_vdd(header):
    for line in Path(header).read_text().splitlines():
        if line.replace(" ", "").startswith(".paramvdd="):
            return float(line.split("=")[1])
    raise SystemExit(f"loop.py: no '.param vdd=' line in {header}")


if __name__ == "__main__":
    main()
