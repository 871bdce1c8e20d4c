from pathlib import Path

import pytest

from yarrin.flowreport import ReportError, main, path_slacks, read_text, route_violations, worst_slack

CASES = Path(__file__).resolve().parent / "cases"


def path(kind, slack, check="setup"):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return (
        f"Startpoint: a (rising edge-triggered flip-flop clocked by clk)\n"
        f"Endpoint: b ({check} check against rising-edge clock clk)\n"
        f"Path Group: clk\n"
        f"Path Type: {kind}\n"
        f"\n"
        f"  Delay    Time   Description\n"
        f"---------------------------------\n"
        f"  0.0000  0.0000   clock clk (rise edge)\n"
        f"          1.2345   data arrival time\n"
        f"---------------------------------\n"
        f"{slack:18.4f}   slack ({verdict})\n"
        f"\n\n"
    )


# Known answers

def test_worst_slack_of_a_routed_report():
    text = read_text(CASES / "flow_timing.rpt")
    assert path_slacks(text) == [("max", 155.7488), ("max", 57.87), ("min", 0.1485), ("min", 0.1931)]
    assert worst_slack(text) == pytest.approx(0.1485, abs=1e-9)


def test_route_violations_add_drc_and_antenna_nets():
    assert route_violations(read_text(CASES / "flow_route_metrics.json")) == 5


def test_main_prints_the_three_figures(capsys):
    case = str(CASES / "flow_timing.rpt")
    assert main(["--route", str(CASES / "flow_route_metrics.json"), "--slow", case, "--fast", case]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 5",
        "slack_slow_ns = 0.1485",
        "slack_fast_ns = 0.1485",
    ]


# Worst of setup and hold, whichever is smaller and in either order

@pytest.mark.parametrize("setup, hold", [(0.30, 0.12), (0.12, 0.30)])
@pytest.mark.parametrize("hold_first", [False, True])
def test_worst_is_the_smaller_of_setup_and_hold(setup, hold, hold_first):
    paths = [path("max", setup), path("min", hold, "hold")]
    if hold_first:
        paths.reverse()
    assert worst_slack("".join(paths)) == pytest.approx(0.12, abs=1e-9)


def test_a_violated_path_keeps_its_sign():
    text = path("max", 4.0) + path("min", -0.05, "hold")
    assert worst_slack(text) == pytest.approx(-0.05, abs=1e-9)


# Missing or garbled reports

def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_text(tmp_path / "timing_fast.rpt")
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(ReportError, match="empty"):
        read_text(tmp_path / "empty.rpt")


def test_a_report_without_hold_paths_fails():
    with pytest.raises(ReportError, match="no min path"):
        worst_slack(path("max", 3.0) + path("max", 5.0))


def test_no_paths_found_fails():
    with pytest.raises(ReportError, match="does not start with a path"):
        worst_slack("No paths found.\n")


def test_a_cut_path_fails():
    text = path("max", 3.0) + path("min", 0.2, "hold")
    cut = text[: text.rindex("slack")]
    with pytest.raises(ReportError, match="path 2"):
        worst_slack(cut)


def test_a_sign_against_its_verdict_fails():
    text = path("max", 3.0) + path("min", 0.2, "hold").replace("0.2000", "-0.2000")
    with pytest.raises(ReportError, match="says MET"):
        worst_slack(text)


@pytest.mark.parametrize("text", [
    "{\"detailedroute__route__drc_errors\": 0",
    "[0, 0]",
    "{\"detailedroute__route__drc_errors\": 0}",
    "{\"detailedroute__route__drc_errors\": 0, \"detailedroute__antenna__violating__nets\": -1}",
    "{\"detailedroute__route__drc_errors\": \"0\", \"detailedroute__antenna__violating__nets\": 0}",
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(ReportError):
        route_violations(text)


def test_main_fails_without_a_report(tmp_path, capsys):
    case = str(CASES / "flow_timing.rpt")
    code = main(["--route", str(CASES / "flow_route_metrics.json"), "--slow", case,
                 "--fast", str(tmp_path / "timing_fast.rpt")])
    assert code == 1
    assert capsys.readouterr().out == ""
