"""Flow report reader tests"""

from pathlib import Path

import pytest

from flow import run
from flow.run import FlowError

CASES = Path(__file__).parent / "cases" / "flow"
SLOW = CASES / "timing_slow.rpt"


def blocks(text):
    """Header and the report's path blocks, split at each Startpoint."""
    head, *paths = text.split("Startpoint:")
    return head, ["Startpoint:" + path for path in paths]


def rewritten(tmp_path, text, name="timing.rpt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_known_slack():
    assert run.read_timing(SLOW, "slow") == {"setup": pytest.approx(0.2140), "hold": pytest.approx(0.0710)}


def test_negative_slack_stays_negative(tmp_path):
    text = SLOW.read_text()
    text = text.replace("worst slack min 0.0710", "worst slack min -0.0380")
    text = text.replace("0.0710   slack (MET)", "-0.0380   slack (VIOLATED)")
    figures = run.read_timing(rewritten(tmp_path, text), "slow")
    assert figures["hold"] == pytest.approx(-0.0380)
    assert figures["setup"] == pytest.approx(0.2140)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_path_in_either_order(tmp_path, reverse):
    head, paths = blocks(SLOW.read_text())
    setup, hold = paths[:2], paths[2:]
    if reverse:
        setup, hold = setup[::-1], hold[::-1]
    figures = run.read_timing(rewritten(tmp_path, head + "".join(setup + hold)), "slow")
    assert figures == {"setup": pytest.approx(0.2140), "hold": pytest.approx(0.0710)}


def test_worst_path_must_match_summary(tmp_path):
    text = SLOW.read_text().replace("worst slack max 0.2140", "worst slack max 0.9380")
    with pytest.raises(FlowError, match="against summary"):
        run.read_timing(rewritten(tmp_path, text), "slow")


def test_missing_report(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        run.read_timing(tmp_path / "absent.rpt", "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.2140", "worst slack max 0.21.40"),
    ("worst slack min 0.0710", "worst slack min"),
    ("0.9380   slack (MET)", "0.9380   slack (MET?)"),
    ("0.1420   slack (MET)", "nan   slack (MET)"),
    ("0.2140   slack (MET)", "0.2140   slack (VIOLATED)"),
])
def test_garbled_line_fails(tmp_path, old, new):
    text = SLOW.read_text()
    assert old in text
    with pytest.raises(FlowError):
        run.read_timing(rewritten(tmp_path, text.replace(old, new)), "slow")


@pytest.mark.parametrize("line", ["worst slack max 0.2140", "worst slack min 0.0710",
                                  "derate early 0.95 late 1.05"])
def test_missing_line_fails(tmp_path, line):
    text = SLOW.read_text().replace(line + "\n", "")
    with pytest.raises(FlowError):
        run.read_timing(rewritten(tmp_path, text), "slow")


def test_missing_hold_paths_fail(tmp_path):
    head, paths = blocks(SLOW.read_text())
    with pytest.raises(FlowError, match="no min path"):
        run.read_timing(rewritten(tmp_path, head + "".join(paths[:2])), "slow")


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
