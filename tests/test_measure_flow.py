from pathlib import Path

import pytest

from measure import flow

CASES = Path(__file__).resolve().parent / "cases"
FINISH = (CASES / "flow_finish.rpt").read_text()
SDC = (CASES / "flow_final.sdc").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
CORNERS = ["slow", "fast"]


def swap_paths(text, name):
    """The report with the paths of one report_checks section in reverse order."""
    lines = text.splitlines()
    title = lines.index(f"finish {name}")
    end = next(index for index in range(title + 2, len(lines)) if lines[index].startswith("====="))
    body = lines[title + 2:end]
    starts = [index for index, line in enumerate(body) if line.startswith("Startpoint:")]
    blocks = [body[start:stop] for start, stop in zip(starts, starts[1:] + [len(body)])]
    assert len(blocks) >= 2
    reordered = body[:starts[0]] + [line for block in reversed(blocks) for line in block]
    return "\n".join(lines[:title + 2] + reordered + lines[end:]) + "\n"


def work_tree(tmp_path, finish=FINISH, drc="", sdc=SDC, log=ROUTE_LOG):
    run = Path("sky130hd") / "sequencer" / "base"
    for folder, name, text in (("reports", "6_finish.rpt", finish), ("reports", "5_route_drc.rpt", drc),
                               ("results", "6_final.sdc", sdc), ("logs", "5_2_route.log", log)):
        if text is not None:
            path = tmp_path / folder / run / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    return tmp_path


# TIMING

def test_known_report():
    setup, hold = flow.timing(FINISH, CORNERS)
    assert setup == (-0.60, "slow")
    assert hold == (0.09, "slow")


@pytest.mark.parametrize("name", ["report_checks -path_delay max", "report_checks -path_delay min"])
def test_worst_path_in_either_order(name):
    assert flow.timing(swap_paths(FINISH, name), CORNERS) == flow.timing(FINISH, CORNERS)


def test_hold_worst_is_the_smaller():
    text = FINISH.replace("0.21   slack (MET)", "0.04   slack (MET)")
    assert flow.timing(text, CORNERS)[1] == (0.04, "fast")


def test_positive_setup_keeps_its_sign():
    text = FINISH.replace("-0.60   slack (VIOLATED)", "0.60   slack (MET)").replace(
        "worst slack max -0.60", "worst slack max 0.08")
    assert flow.timing(text, CORNERS)[0] == (0.08, "slow")


@pytest.mark.parametrize("title", ["finish report_checks -path_delay min", "finish report_checks -path_delay max",
                                   "finish report_worst_slack", "finish report_power"])
def test_missing_section_fails(title):
    with pytest.raises(ValueError):
        flow.timing(FINISH.replace(title, "finish something else"), CORNERS)


def test_garbled_slack_fails():
    with pytest.raises(ValueError, match="unreadable slack"):
        flow.timing(FINISH.replace("0.09   slack (MET)", "0.O9   slack (MET)"), CORNERS)


def test_worst_slack_disagreeing_with_paths_fails():
    with pytest.raises(ValueError, match="disagree"):
        flow.timing(FINISH.replace("worst slack max -0.60", "worst slack max 0.60"), CORNERS)


def test_one_corner_fails():
    text = FINISH.replace("Corner: fast\nGroup", "Group")
    with pytest.raises(ValueError, match="corners"):
        flow.timing(text, CORNERS)


def test_empty_report_fails():
    with pytest.raises(ValueError):
        flow.timing("", CORNERS)


# ROUTING

def test_clean_route():
    assert flow.route_violations("", ROUTE_LOG) == 0


def test_route_violations_counted():
    log = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 2.\n"
    assert flow.route_violations((CASES / "flow_route_drc.rpt").read_text(), log) == 2


def test_report_and_log_disagreeing_fails():
    with pytest.raises(ValueError, match="lists 2"):
        flow.route_violations((CASES / "flow_route_drc.rpt").read_text(), ROUTE_LOG)


def test_garbled_route_report_fails():
    with pytest.raises(ValueError, match="unreadable"):
        flow.route_violations("Segmentation fault\n", ROUTE_LOG)


def test_route_log_without_count_fails():
    with pytest.raises(ValueError, match="no count"):
        flow.route_violations("", "[INFO DRT-0194] Start detail routing.\n")


# CONSTRAINTS

def test_known_constraints():
    assert flow.constraints(SDC) == pytest.approx((2.5, 5.0))


def test_smallest_derate_of_cells_and_nets():
    text = SDC.replace("set_timing_derate -late 1.0500",
                       "set_timing_derate -late -cell_delay 1.0500\nset_timing_derate -late -net_delay 1.0300")
    assert flow.constraints(text)[1] == pytest.approx(3.0)
    text = SDC.replace("set_timing_derate -early 0.9500",
                       "set_timing_derate -early -net_delay 0.9500\nset_timing_derate -early -cell_delay 0.9800")
    assert flow.constraints(text)[1] == pytest.approx(2.0)


def test_swapped_derate_is_negative():
    text = SDC.replace("-early 0.9500", "-early 1.0500").replace("-late 1.0500", "-late 0.9500")
    assert flow.constraints(text)[1] == pytest.approx(-5.0)


def test_missing_derate_counts_as_none():
    text = SDC.replace("set_timing_derate -early 0.9500\n", "")
    assert flow.constraints(text)[1] == 0.0


def test_longest_clock_period():
    text = SDC.replace("set_propagated_clock", "create_clock -name slow_clk -period 5.0000 [get_ports {req}]\n"
                                               "set_propagated_clock")
    assert flow.constraints(text)[0] == 5.0


def test_no_clock_fails():
    with pytest.raises(ValueError, match="no clock"):
        flow.constraints(SDC.replace("create_clock", "# create_clock"))


def test_garbled_period_fails():
    with pytest.raises(ValueError, match="unreadable clock period"):
        flow.constraints(SDC.replace("-period 2.5000", "-period 2,5"))


# COMMAND

def test_command_prints_figures(tmp_path, capsys):
    assert flow.main([str(work_tree(tmp_path)), "--design", "sequencer", "--corners", "slow,fast"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["setup_slack_ns = -0.6000", "hold_slack_ns = 0.0900", "route_violations = 0",
                       "period_ns = 2.5000", "derate_pct = 5.0000"]


@pytest.mark.parametrize("missing", ["finish", "drc", "sdc", "log"])
def test_command_fails_on_a_missing_file(tmp_path, capsys, missing):
    assert flow.main([str(work_tree(tmp_path, **{missing: None})), "--design", "sequencer", "--corners", "slow,fast"]) == 1
    assert capsys.readouterr().out == ""


def test_command_fails_on_a_missing_run(tmp_path, capsys):
    assert flow.main([str(tmp_path), "--design", "sequencer", "--corners", "slow,fast"]) == 1
    assert "missing" in capsys.readouterr().err
