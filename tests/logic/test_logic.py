# ---------------------------------------------------------------------------
# test_logic.py: logic bench build and run under pytest
# ---------------------------------------------------------------------------
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCES = ["reset_synchronizer", "decision_synchronizer", "integral_accumulator", "dac_driver",
           "nevlock_core", "bit_synchronizer", "gray_synchronizer", "feedback_counter",
           "reference_watchdog", "register_block", "duty_search", "sequencer", "nevlock_logic"]


def run_bench(build_dir, testcase=None, extra_env=None, module="logic_cases", log=None):
    """Build and run the logic bench, returning (passed, failed) case names."""
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    logs = {} if log is None else {"log_file": build_dir / log}
    # The runner passes its own sys.path to the simulator as PYTHONPATH.
    for place in (str(ROOT), str(HERE)):
        if place not in sys.path:
            sys.path.insert(0, place)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / f"{name}.sv" for name in SOURCES] + [HERE / "logic_tb.sv"],
                 hdl_toplevel="logic_tb", build_dir=build_dir, timescale=("1ns", "1ps"),
                 always=True, build_args=["-g2012"], **({"log_file": build_dir / "build.log"} if log else {}))
    results = runner.test(test_module=module, hdl_toplevel="logic_tb", build_dir=build_dir,
                          test_dir=build_dir, testcase=testcase, results_xml=str(build_dir / "results.xml"),
                          extra_env=dict(extra_env or {}), **logs)
    passed, failed = [], []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        bad = case.find("failure") is not None or case.find("error") is not None
        (failed if bad else passed).append(case.get("name"))
    return passed, failed


def test_logic_bench(tmp_path):
    passed, failed = run_bench(tmp_path / "logic")
    assert passed and not failed, f"failed cases: {failed}"
