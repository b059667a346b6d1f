"""Tests of the hand-written decks' runner"""

from pathlib import Path

import pytest

from benches import hand_deck
from leodub.measure import MeasurementError
from leodub.spice import SimulationError

DECK = "title\n.include $ROOT/build/rate.spice\n.control\nOPERATING_POINT\nop\n.endc\n.end\n"


def test_ladder_starts_with_the_decks_own_step():
    print("checking that 105 C starts at 100 ps and 27 C at 200 ps, each with the other next")
    hot, cold = hand_deck.ladder(105.0), hand_deck.ladder(27.0)
    assert hot[:2] == [hand_deck.FIRST_HOT, hand_deck.FIRST_COLD]
    assert cold[:2] == [hand_deck.FIRST_COLD, hand_deck.FIRST_HOT]
    assert sorted(hot) == sorted(cold) and len(set(hot)) == len(hot)


def test_deck_text_places_the_try_and_the_corner():
    text = hand_deck.deck_text(DECK, [".include header", ".include cells"], "optran 0 0 0 1n 9n 0", Path("/repo"))
    lines = text.splitlines()
    assert lines[:4] == ["title", ".include header", ".include cells", ".include /repo/build/rate.spice"]
    assert "optran 0 0 0 1n 9n 0" in lines and hand_deck.MARK not in text
    assert [line for line in lines if line == ".end"] == [".end"] and lines[-1] == ".end"


@pytest.mark.parametrize("deck", ["title\nop\n", "title\nOPERATING_POINT\nOPERATING_POINT\n"])
def test_deck_text_needs_one_mark(deck):
    with pytest.raises(MeasurementError):
        hand_deck.deck_text(deck, [], "optran", Path("/repo"))


def test_figures_known_answer():
    print("checking that name = value lines are read and other lines are not")
    text = "bias: note\nduty_625 = 4.97e+01\nv(x) = 3\nrelease = 1\nduty_625 = 4.97e+01\n"
    assert hand_deck.figures(text) == {"duty_625": "4.97e+01", "release": "1"}


@pytest.mark.parametrize("text", ["", "no figures here\n", "vbc = high\n", "vbc = 0.3\nvbc = 0.4\n"])
def test_figures_refuse(text):
    print(f"checking that {text!r} is refused")
    with pytest.raises(MeasurementError):
        hand_deck.figures(text)


class FakeCorner:
    def __init__(self, folder, temp):
        self.folder = folder
        self.temp = temp
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"


def fake_simulate(working, other_error=False):
    tried = []

    def simulate(text, folder, name):
        control = next(line for line in text.splitlines() if line.startswith("optran"))
        tried.append((control, name))
        if other_error:
            raise SimulationError("ngspice run failed (unknown subckt)")
        if control != working:
            raise SimulationError("ngspice run failed (Error: Transient op failed, timestep too small)")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text("ran " + control)
    return simulate, tried


def test_run_moves_to_the_next_try(tmp_path):
    print("checking that a failed operating point moves to the next try, under a name of its own")
    (tmp_path / "deck.sp").write_text(DECK)
    simulate, tried = fake_simulate(hand_deck.FIRST_HOT)
    text = hand_deck.run(FakeCorner(tmp_path, 27.0), tmp_path / "deck.sp", "deck", simulate)
    assert text == "ran " + hand_deck.FIRST_HOT
    assert tried == [(hand_deck.FIRST_COLD, "deck"), (hand_deck.FIRST_HOT, "deck_try2")]


def test_run_fails_when_no_try_works(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK)
    simulate, tried = fake_simulate("optran none")
    with pytest.raises(SimulationError):
        hand_deck.run(FakeCorner(tmp_path, 105.0), tmp_path / "deck.sp", "deck", simulate)
    assert len(tried) == len(hand_deck.ladder(105.0))


def test_run_stops_on_another_error(tmp_path):
    print("checking that an error other than the operating point is not retried")
    (tmp_path / "deck.sp").write_text(DECK)
    simulate, tried = fake_simulate(hand_deck.FIRST_COLD, other_error=True)
    with pytest.raises(SimulationError):
        hand_deck.run(FakeCorner(tmp_path, 27.0), tmp_path / "deck.sp", "deck", simulate)
    assert len(tried) == 1
