# ---------------------------------------------------------------------------
# test_flow_bench.py: readers of the logic flow's reports
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

import flow
from flow import (FlowError, missing_ports, port_loads, read_figures, route_markers, total_power_mw, verilog_ports,
                  worst)

CASES = Path(__file__).resolve().parent / "cases" / "flow"
FIGURES = (CASES / "figures.log").read_text()


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


# ---------------------------------------------------------------- figures
def test_figures_known_answer():
    figures = read_figures(FIGURES)
    assert worst(figures, "setup_slack") == pytest.approx((2.8331613, "slow"))
    assert worst(figures, "hold_slack") == pytest.approx((0.1067691, "fast"))
    assert figures[("cells", None)] == 2419
    assert figures[("area_um2", None)] == 35397.0


def test_worst_slack_in_both_orders():
    text = replaced(FIGURES, "setup_slack fast = 4.535504544753591", "setup_slack fast = -0.25")
    text = replaced(text, "hold_slack slow = 0.3227796454813533", "hold_slack slow = 0.05")
    figures = read_figures(text)
    assert worst(figures, "setup_slack") == (-0.25, "fast")
    assert worst(figures, "hold_slack") == (0.05, "slow")


@pytest.mark.parametrize("line", ["figure hold_slack fast = 0.10676909658596419\n",
                                  "figure antenna_violations = 0\n",
                                  "figure area_um2 = 35397.0\n"])
def test_missing_figure_fails(line):
    with pytest.raises(FlowError, match="missing"):
        read_figures(replaced(FIGURES, line, ""))


@pytest.mark.parametrize("old, new", [
    ("setup_slack slow = 2.8331613412782377", "setup_slack slow = garbled"),
    ("setup_slack slow = 2.8331613412782377", "setup_slack slow 2.8331613412782377"),
    ("setup_slack slow = 2.8331613412782377", "setup_slack slow = 1e+30"),
    ("max_fanout_violations = 0", "max_fanout_violations = -1"),
    ("cells = 2419", "cells = 2419.5"),
    ("figure cells = 2419", "figure cells = 2419\nfigure cells = 12"),
])
def test_garbled_figure_fails(old, new):
    with pytest.raises(FlowError):
        read_figures(replaced(FIGURES, old, new))


# ---------------------------------------------------------------- route markers
def test_route_markers_known_answer():
    assert route_markers((CASES / "route_drc.rpt").read_text()) == 3
    assert route_markers("") == 0


def test_route_markers_garbled_fail():
    with pytest.raises(FlowError, match="boxes"):
        route_markers((CASES / "route_drc_garbled.rpt").read_text())
    with pytest.raises(FlowError, match="no violation"):
        route_markers("[ERROR DRT-0001] report cut short\n")


# ---------------------------------------------------------------- power
def test_power_known_answer():
    assert total_power_mw(FIGURES) == pytest.approx(1.88)


@pytest.mark.parametrize("old, new", [
    ("Total                  1.41e-03", "Totals                 1.41e-03"),
    ("1.88e-03 100.0%", "garbled 100.0%"),
    ("1.88e-03 100.0%", "0.00e+00 100.0%"),
])
def test_power_garbled_fails(old, new):
    with pytest.raises(FlowError):
        total_power_mw(replaced(FIGURES, old, new))


# ---------------------------------------------------------------- ports
def test_ports_known_answer():
    ports = verilog_ports((CASES / "ports.v").read_text())
    assert {"code[0]", "code[7]", "band[2]", "ndiv[3]", "acq", "late"} <= ports
    assert "code[8]" not in ports
    assert missing_ports(ports) == []


def test_ports_missing_found():
    text = replaced((CASES / "ports.v").read_text(), " output [7:0] sub;", " output [6:0] sub;")
    text = replaced(text, " input late;\n", "")
    assert missing_ports(verilog_ports(text)) == ["late", "sub7"]


def test_decision_reaches_its_synchronizer_alone():
    text = (CASES / "ports.v").read_text()
    assert port_loads(text, "late") == ["\\core.decision_sync.capture$_DFF_PN0_"]
    assert port_loads(text, "in_window") == []


def test_decision_second_load_found():
    text = replaced((CASES / "ports.v").read_text(), "endmodule", " sg13g2_nand2_1 _512_ (.A(net4),\n    .B(acq),\n"
                    "    .Y(_0031_));\nendmodule")
    assert port_loads(text, "late") == ["\\core.decision_sync.capture$_DFF_PN0_", "_512_"]


# ---------------------------------------------------------------- whole bench
NETLIST = """
.subckt idac vdd vss ibias code0 code1 code2 code3 code4 code5 code6 code7 sub0 sub1 sub2 sub3 sub4 sub5 sub6 sub7 ictl
.ends
.subckt vco vdd vss ictl band0 band1 band2 p0
.ends
.subckt divider vdd vss cnt ndiv0 ndiv1 ndiv2 ndiv3 div_main
.ends
.subckt pump vdd vss acq e1 e2
.ends
.subckt sampler vdd vss e1 e2 late
.ends
.subckt detector vdd vss in_window
.ends
.subckt refbuf vdd vss ref clk_logic
.ends
"""


def fake_work(root, route=True):
    """A flow tree of the case files, as run_flow leaves it."""
    results = root / "results" / "ihp-sg13g2" / "nevlock_logic" / "base"
    reports = root / "reports" / "ihp-sg13g2" / "nevlock_logic" / "base"
    logs = root / "logs" / "ihp-sg13g2" / "nevlock_logic" / "base"
    for folder in (results, reports, logs):
        folder.mkdir(parents=True)
    (root / "figures.log").write_text(FIGURES)
    (results / "6_final.v").write_text((CASES / "ports.v").read_text())
    (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 3.\n")
    if route:
        (reports / "5_route_drc.rpt").write_text((CASES / "route_drc.rpt").read_text())
    return root


def run_main(tmp_path, monkeypatch, capsys, route=True, log_line=None):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    work = fake_work(tmp_path / "work", route)
    if log_line:
        with open(work / "logs" / "ihp-sg13g2" / "nevlock_logic" / "base" / "5_2_route.log", "a") as log:
            log.write(log_line)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(flow, "run_flow", lambda workdir: work)
    code = flow.main()
    out = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in out.splitlines() if not line.startswith("#"))


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    code, figures = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(figures["setup_slack_ns"]) == pytest.approx(2.8332, abs=1e-4)
    assert float(figures["hold_slack_ns"]) == pytest.approx(0.1068, abs=1e-4)
    assert figures["violations"] == "3"
    assert float(figures["power_mw"]) == pytest.approx(1.88)
    assert figures["cells"] == "2419"
    assert figures["decision_loads"] == "1"
    assert "cpu_min" in figures


def test_bench_fails_without_route_report(tmp_path, monkeypatch, capsys):
    code, figures = run_main(tmp_path, monkeypatch, capsys, route=False)
    assert code == 1 and "violations" not in figures


def test_bench_fails_on_logged_error(tmp_path, monkeypatch, capsys):
    code, figures = run_main(tmp_path, monkeypatch, capsys, log_line="[ERROR GRT-0116] Global routing failed.\n")
    assert code == 1 and "violations" not in figures
