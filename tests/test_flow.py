"""Flow report reader tests"""

import re
from pathlib import Path

import pytest

from flow import run
from flow.run import FlowError

CASES = Path(__file__).parent / "cases" / "flow"
SLOW = CASES / "timing_slow.rpt"
VIOLATORS = CASES / "violators.rpt"
KNOWN = {"setup": 0.0016, "hold": 0.0104, "recovery": 0.4680, "removal": 0.6252,
         "lane_setup": 0.0016, "lane_hold": 2.5375}


def rewritten(tmp_path, text, name="timing.rpt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def section_paths(text, name):
    """The text before one section's paths, the path blocks, and the text after them."""
    start = text.index(f"section {name}\n") + len(f"section {name}\n")
    end = text.index("section ", start)
    head, *paths = text[start:end].split("Startpoint:")
    return text[:start] + head, ["Startpoint:" + path for path in paths], text[end:]


def reversed_section(text, name):
    before, paths, after = section_paths(text, name)
    return before + "".join(paths[::-1]) + after


def with_violators(text, block):
    return text.replace("section violators\n", "section violators\n" + block)


def violator_block(kind):
    """One kind's listing from the violator excerpt."""
    text = VIOLATORS.read_text()
    start = text.index(kind + "\n")
    later = [text.index(other + "\n") for other in run.VIOLATOR_KINDS if text.index(other + "\n") > start]
    return text[start:min(later, default=len(text))]


def test_known_slack():
    figures = run.read_timing(SLOW, "slow")
    assert figures == {name: pytest.approx(value) for name, value in KNOWN.items()}


def test_negative_slack_stays_negative(tmp_path):
    text = SLOW.read_text()
    text = text.replace("worst slack min 0.0104", "worst slack min -0.0380")
    text = text.replace("0.0104   slack (MET)", "-0.0380   slack (VIOLATED)")
    figures = run.read_timing(rewritten(tmp_path, text), "slow")
    assert figures["hold"] == pytest.approx(-0.0380)
    assert figures["setup"] == pytest.approx(0.0016)


def test_recovery_sets_worst_setup(tmp_path):
    text = SLOW.read_text()
    text = text.replace("worst slack max 0.0016", "worst slack max -0.0210")
    text = text.replace("0.4682   slack (MET)", "-0.0210   slack (VIOLATED)")
    figures = run.read_timing(rewritten(tmp_path, text), "slow")
    assert figures["setup"] == pytest.approx(-0.0210)
    assert figures["recovery"] == pytest.approx(-0.0210)
    assert figures["lane_setup"] == pytest.approx(0.0016)


@pytest.mark.parametrize("name", ["paths max", "paths min", "lane max", "lane min"])
def test_worst_path_in_either_order(tmp_path, name):
    text = SLOW.read_text()
    assert len(section_paths(text, name)[1]) >= 2
    figures = run.read_timing(rewritten(tmp_path, reversed_section(text, name)), "slow")
    assert figures == {key: pytest.approx(value) for key, value in KNOWN.items()}


def test_worst_path_must_match_summary(tmp_path):
    text = SLOW.read_text().replace("worst slack max 0.0016", "worst slack max 0.4680")
    with pytest.raises(FlowError, match="against summary"):
        run.read_timing(rewritten(tmp_path, text), "slow")


def test_missing_report(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        run.read_timing(tmp_path / "absent.rpt", "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.0016", "worst slack max 0.00.16"),
    ("worst slack min 0.0104", "worst slack min"),
    ("0.4682   slack (MET)", "0.4682   slack (MET?)"),
    ("0.0900   slack (MET)", "nan   slack (MET)"),
    ("0.0016   slack (MET)", "0.0016   slack (VIOLATED)"),
    ("2.5377   slack (MET)", "2.5377   slack"),
    ("Path Type: min", "Path Type: max"),
    ("Path Group: asynchronous", "Path Group:"),
    ("3.2000   clock ck312 (rise edge)", "3.2000   clock ck312 (rise edge"),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early 0,95"),
    ("rst drives reset_sync[0]$_DFF_PP1_/RESET_B", "rst drives"),
    ("section violators\n", "section violators\nmax slew\ntrainer.votes[3]/RESET_B 2.5074\n"),
    ("section end\n", "section end\nworst slack max 0.0016\n"),
    ("section lane min", "section lanes min"),
])
def test_garbled_line_fails(tmp_path, old, new):
    text = SLOW.read_text()
    assert old in text
    with pytest.raises(FlowError):
        run.read_timing(rewritten(tmp_path, text.replace(old, new, 1)), "slow")


@pytest.mark.parametrize("line", ["worst slack max 0.0016", "worst slack min 0.0104",
                                  "set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"])
def test_missing_line_fails(tmp_path, line):
    text = SLOW.read_text()
    assert line + "\n" in text
    with pytest.raises(FlowError):
        run.read_timing(rewritten(tmp_path, text.replace(line + "\n", "")), "slow")


def test_report_without_derate_fails(tmp_path):
    text = re.sub(r"set_timing_derate .*\n", "", SLOW.read_text())
    with pytest.raises(FlowError, match="derate"):
        run.read_timing(rewritten(tmp_path, text), "slow")


@pytest.mark.parametrize("derate", ["set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500",
                                    "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500",
                                    "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late 1.0500"])
def test_wrong_derate_fails(tmp_path, derate):
    text = SLOW.read_text().replace("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500", derate)
    with pytest.raises(FlowError, match="derate"):
        run.read_timing(rewritten(tmp_path, text), "slow")


def test_derate_by_delay_kind(tmp_path):
    derate = ("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -early -net_delay 0.9500\n"
              "set_timing_derate -late 1.0500")
    text = SLOW.read_text().replace("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500", derate)
    assert run.read_timing(rewritten(tmp_path, text), "slow")["setup"] == pytest.approx(0.0016)


@pytest.mark.parametrize("name", run.SECTIONS)
def test_missing_section_fails(tmp_path, name):
    text = SLOW.read_text()
    assert f"section {name}\n" in text
    with pytest.raises(FlowError, match="no section"):
        run.read_timing(rewritten(tmp_path, text.replace(f"section {name}\n", "")), "slow")


def test_missing_hold_paths_fail(tmp_path):
    before, _, after = section_paths(SLOW.read_text(), "paths min")
    with pytest.raises(FlowError, match="no min path"):
        run.read_timing(rewritten(tmp_path, before + after), "slow")


@pytest.mark.parametrize("name, check", [("paths max", "recovery"), ("paths min", "removal")])
def test_missing_asynchronous_checks_fail(tmp_path, name, check):
    before, paths, after = section_paths(SLOW.read_text(), name)
    kept = [path for path in paths if "Path Group: asynchronous" not in path]
    assert len(kept) < len(paths)
    with pytest.raises(FlowError, match=f"no {check} check"):
        run.read_timing(rewritten(tmp_path, before + "".join(kept) + after), "slow")


def test_lane_on_rising_edge_fails(tmp_path):
    before, paths, after = section_paths(SLOW.read_text(), "lane max")
    paths[0] = paths[0].replace("clock ck312 (fall edge)", "clock ck312 (rise edge)")
    with pytest.raises(FlowError, match="falling"):
        run.read_timing(rewritten(tmp_path, before + "".join(paths) + after), "slow")


def test_missing_lane_paths_fail(tmp_path):
    before, _, after = section_paths(SLOW.read_text(), "lane min")
    with pytest.raises(FlowError, match="no lane output min path"):
        run.read_timing(rewritten(tmp_path, before + after), "slow")


def test_reset_outside_synchroniser_fails(tmp_path):
    text = SLOW.read_text().replace("section violators\n",
                                    "rst drives split.lane[4]$_DFF_PP0_/RESET_B\nsection violators\n")
    with pytest.raises(FlowError, match="outside the synchroniser"):
        run.read_timing(rewritten(tmp_path, text), "slow")


def test_reset_loads_missing_fails(tmp_path):
    text = re.sub(r"rst drives .*\n", "", SLOW.read_text())
    with pytest.raises(FlowError, match="no pin that rst reaches"):
        run.read_timing(rewritten(tmp_path, text), "slow")


@pytest.mark.parametrize("kind", run.VIOLATOR_KINDS)
def test_violator_fails(tmp_path, kind):
    block = violator_block(kind)
    assert "(VIOLATED)" in block
    with pytest.raises(FlowError, match=f"1 {kind}"):
        run.read_timing(rewritten(tmp_path, with_violators(SLOW.read_text(), block)), "slow")


def test_violators_counted():
    counts = run.read_violators(VIOLATORS, list(enumerate(VIOLATORS.read_text().splitlines(), 1)))
    assert counts == {"max slew": 1, "max capacitance": 1, "max fanout": 1}


def test_violator_row_without_kind_fails(tmp_path):
    row = "_4389_/Y                                  8      9        (VIOLATED)\n"
    with pytest.raises(FlowError, match="unparsed"):
        run.read_timing(rewritten(tmp_path, with_violators(SLOW.read_text(), row)), "slow")


def test_wrong_corner_fails():
    with pytest.raises(FlowError, match="fast"):
        run.read_timing(SLOW, "fast")


def test_route_clean():
    assert run.read_route(CASES / "route.json", CASES / "route_drc.rpt") == 0


def test_route_violations_counted():
    assert run.read_route(CASES / "route_two.json", CASES / "route_two_drc.rpt") == 2


def test_route_counts_must_agree():
    with pytest.raises(FlowError, match="lists 2"):
        run.read_route(CASES / "route.json", CASES / "route_two_drc.rpt")


def test_route_missing_report(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        run.read_route(CASES / "route.json", tmp_path / "absent.rpt")
    with pytest.raises(FlowError, match="missing"):
        run.read_route(tmp_path / "absent.json", CASES / "route_drc.rpt")


@pytest.mark.parametrize("text", ['{"detailedroute__route__wirelength": 61234}',
                                  '{"detailedroute__route__drc_errors": "none"}',
                                  '{"detailedroute__route__drc_errors": 0'])
def test_route_garbled_metrics(tmp_path, text):
    with pytest.raises(FlowError):
        run.read_route(rewritten(tmp_path, text, "route.json"), CASES / "route_drc.rpt")


def test_route_effort_known():
    effort = run.read_route_effort(CASES / "route_effort.json", CASES / "route_step.log")
    assert effort["first_pass"] == 2048
    assert effort["cpu_s"] == pytest.approx(2082.95, abs=0.01)


def test_route_effort_missing_files(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        run.read_route_effort(tmp_path / "absent.json", CASES / "route_step.log")
    with pytest.raises(FlowError, match="missing"):
        run.read_route_effort(CASES / "route_effort.json", tmp_path / "absent.log")


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": 0}',
                                  '{"detailedroute__route__drc_errors__iter:0": "2048"}',
                                  '{"detailedroute__route__drc_errors__iter:0": -1}',
                                  '{"detailedroute__route__drc_errors__iter:0": true}',
                                  '{"detailedroute__route__drc_errors__iter:0": 2048'])
def test_route_effort_garbled_metrics(tmp_path, text):
    with pytest.raises(FlowError):
        run.read_route_effort(rewritten(tmp_path, text, "route.json"), CASES / "route_step.log")


def test_route_effort_log_without_timing_fails(tmp_path):
    text = re.sub(r"Elapsed time: .*\n", "", (CASES / "route_step.log").read_text())
    with pytest.raises(FlowError, match="0 step timing lines"):
        run.read_route_effort(CASES / "route_effort.json", rewritten(tmp_path, text, "route.log"))


def test_route_effort_two_timing_lines_fail(tmp_path):
    text = (CASES / "route_step.log").read_text()
    with pytest.raises(FlowError, match="2 step timing lines"):
        run.read_route_effort(CASES / "route_effort.json", rewritten(tmp_path, text + text, "route.log"))


@pytest.mark.parametrize("old, new", [("user 2077.69", "user 2077,69"), ("sys 5.26", "sys"),
                                      ("(188%)", "(188 %)")])
def test_route_effort_garbled_timing_fails(tmp_path, old, new):
    text = (CASES / "route_step.log").read_text()
    assert old in text
    with pytest.raises(FlowError, match="unparsed"):
        run.read_route_effort(CASES / "route_effort.json", rewritten(tmp_path, text.replace(old, new), "route.log"))
