import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
TIMING = (CASES / "flow_timing.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
REPORT = (CASES / "flow_report.log").read_text()
POWER = (CASES / "flow_power.rpt").read_text()
SDC = (CASES / "flow_final.sdc").read_text()


# SLACK
def test_slack_known():
    assert flow.worst_slack(TIMING, "setup slack by path group") == pytest.approx(0.7539)
    assert flow.worst_slack(TIMING, "hold slack by path group") == pytest.approx(-0.0412)


@pytest.mark.parametrize("first, second", [("0.3000", "0.9000"), ("0.9000", "0.3000")])
def test_slack_worst_either_order(first, second):
    text = TIMING.replace("1.4938", first).replace("0.8145", second).replace("0.7539", "2.0000")
    assert flow.worst_slack(text, "setup slack by path group") == pytest.approx(0.3)


def test_slack_missing_section_fails():
    text = TIMING.replace("== hold slack by path group", "== hold paths")
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text, "hold slack by path group")


def test_slack_missing_clock_group_fails():
    text = TIMING.replace("clk_logic                               1.4938\n", "")
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text, "setup slack by path group")


def test_slack_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slack(TIMING.replace("0.7539", "0.75x9"), "setup slack by path group")


def test_slack_no_paths_fails():
    text = TIMING.replace("asynchronous                            4.0228\n", "No paths found.\n")
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text, "setup slack by path group")


# CLOCKS AND DERATE
def test_clock_periods_known():
    periods = flow.clock_periods(TIMING)
    assert 1e3 / periods["ref_clk"] == pytest.approx(135.0, abs=1e-3)
    assert 1e3 / periods["fb_clk"] == pytest.approx(160.0)


def test_clock_periods_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.clock_periods(TIMING.replace("6.250000", "6.25O000"))


def test_derate_known():
    assert flow.derate_pct(SDC) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late", [("0.9700", "1.0500"), ("0.9500", "1.0300")])
def test_derate_least_either_side(early, late):
    text = SDC.replace("-early 0.9500", f"-early {early}").replace("-late 1.0500", f"-late {late}")
    assert flow.derate_pct(text) == pytest.approx(3.0)


def test_derate_missing_side_fails():
    with pytest.raises(flow.ReportError):
        flow.derate_pct(SDC.replace("set_timing_derate -late 1.0500\n", ""))


def test_derate_cells_only_fails():
    with pytest.raises(flow.ReportError):
        flow.derate_pct(SDC.replace("-late 1.0500", "-cell_delay -late 1.0500"))


def test_derate_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.derate_pct(SDC.replace("0.9500", "0.95OO"))


# ROUTE AND CELLS
def test_route_and_antenna_take_the_last_check():
    assert flow.route_violations(ROUTE) == 0
    assert flow.antenna_violations(ROUTE) == 0
    assert flow.antenna_violations(ROUTE.split("[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT")[0]) == 3


def test_route_missing_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations("Design area 26943 um^2 47% utilization.\n")
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(ROUTE.replace("ANT-0002", "ANT-0003"))


def test_route_garbled_last_line_fails():
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(ROUTE.replace("Found 0 net violations", "Found O net violations"))
    garbled = ROUTE.replace("Design area", "[INFO DRT-0199]   Number of violations = 1O.\nDesign area")
    with pytest.raises(flow.ReportError):
        flow.route_violations(garbled)


def test_cells_known():
    cells, area = flow.cell_usage(REPORT)
    assert cells == 8393 - 5408 - 765
    assert area == pytest.approx(57915.55 - 33854.97 - 957.17, abs=0.02)


def test_cells_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.cell_usage(REPORT.replace("141     529.26", "14l     529.26"))
    with pytest.raises(flow.ReportError):
        flow.cell_usage(REPORT.replace("360    9029.91", "361    9029.91"))


def test_cells_missing_fails():
    with pytest.raises(flow.ReportError):
        flow.cell_usage(REPORT.replace("Cell type report:", "Cell report:"))


# POWER
def test_power_known():
    assert flow.total_power_mw(POWER) == pytest.approx(2.1675)


def test_power_wrong_clock_fails():
    with pytest.raises(flow.ReportError):
        flow.total_power_mw(POWER.replace("ref_clk                   8.00", "ref_clk                   7.41"))


def test_power_garbled_or_missing_fails():
    with pytest.raises(flow.ReportError):
        flow.total_power_mw(POWER.replace("2.1675e-03", "2.1675e-O3"))
    with pytest.raises(flow.ReportError):
        flow.total_power_mw(POWER.replace("Total ", "Sum "))


# WHOLE READ-OUT
def work_tree(folder, slow, fast):
    reports = folder / "reports" / flow.RUN
    logs = folder / "logs" / flow.RUN
    results = folder / "results" / flow.RUN
    for path in (reports, logs, results):
        path.mkdir(parents=True)
    (reports / "timing_slow.rpt").write_text(slow)
    (reports / "timing_fast.rpt").write_text(fast)
    (reports / "power_typical.rpt").write_text(POWER)
    (logs / "5_2_route.log").write_text(ROUTE)
    (logs / "6_report.log").write_text(REPORT)
    (results / "6_final.sdc").write_text(SDC)
    return folder


@pytest.mark.parametrize("slow_first", [True, False])
def test_figures_per_corner_and_slowest_clock(tmp_path, slow_first):
    other = TIMING.replace("0.7539", "0.2500").replace("-0.0412", "0.1186").replace("7.407400", "7.500000")
    slow, fast = (TIMING, other) if slow_first else (other, TIMING)
    found = flow.figures(work_tree(tmp_path, slow, fast))
    assert found["setup_slack_slow_ns"] == pytest.approx(0.7539 if slow_first else 0.25)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.1186 if slow_first else -0.0412)
    assert found["ref_clock_mhz"] == pytest.approx(1e3 / 7.5)
    assert found["fb_clock_mhz"] == pytest.approx(160.0)
    assert found["cells"] == 2220


def test_figures_missing_report_fails(tmp_path):
    folder = work_tree(tmp_path, TIMING, TIMING)
    (folder / "reports" / flow.RUN / "power_typical.rpt").unlink()
    with pytest.raises(flow.ReportError):
        flow.figures(folder)
