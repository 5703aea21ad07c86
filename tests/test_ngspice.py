import math
from pathlib import Path

import numpy as np
import pytest

from boctrim.ngspice import Session, SimulationError, failures

DECK = str(Path(__file__).parent / "cases" / "rc_step.sp")


def value_at(session, when):
    return float(np.interp(when, session.vector("time"), session.vector("v(b)")))


def test_rc_step_has_its_time_constant_and_follows_alterparam():
    session = Session(DECK)
    session.command("tran 1n 3u")
    assert value_at(session, 1e-6 + 1e-9) == pytest.approx(1 - math.exp(-1), abs=0.01)
    session.command("alterparam rval=2k")
    session.command("reset")
    session.command("tran 1n 3u")
    assert value_at(session, 2e-6 + 1e-9) == pytest.approx(1 - math.exp(-1), abs=0.01)


def test_unknown_command_and_vector_fail():
    session = Session(DECK)
    with pytest.raises(SimulationError):
        session.command("no_such_thing")
    with pytest.raises(SimulationError):
        session.vector("v(nowhere)")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        Session(str(tmp_path / "absent.sp"))


def test_circuits_are_chosen_by_title_and_keep_their_values():
    session = Session(DECK)
    session.command(f"source {Path(__file__).parent / 'cases' / 'rc_divider.sp'}")
    session.command("op")
    assert session.voltages() == pytest.approx({"a": 1.0, "b": 0.5})
    session.use("rc step with a known time constant")
    session.command("alter v1 dc = 2")
    session.command("op")
    assert session.voltages() == pytest.approx({"a": 2.0, "b": 2.0})
    session.use("rc divider at half the supply")
    session.command("op")
    assert session.voltages()["b"] == pytest.approx(0.5)


def test_unknown_circuit_and_a_transient_plot_fail():
    session = Session(DECK)
    with pytest.raises(SimulationError):
        session.use("no such circuit")
    session.command("tran 1n 3u")
    with pytest.raises(SimulationError):
        session.voltages()


def test_error_of_an_abandoned_stepping_attempt_is_no_failure():
    recovered = [
        "Note: Starting dynamic gmin stepping",
        "Error: -1.44071e+157, 2 out of range for ^",
        "Warning: Dynamic gmin stepping failed",
        "Note: Starting true gmin stepping",
        "Note: True gmin stepping completed",
    ]
    assert failures(recovered) == []


def test_error_without_a_later_solution_fails():
    given_up = [
        "Note: Starting dynamic gmin stepping",
        "Error: -1.44071e+157, 2 out of range for ^",
        "Warning: Dynamic gmin stepping failed",
        "Note: Starting true gmin stepping",
        "Warning: True gmin stepping failed",
    ]
    assert failures(given_up) == ["Error: -1.44071e+157, 2 out of range for ^"]
    assert failures(given_up[:2]) == ["Error: -1.44071e+157, 2 out of range for ^"]


def test_error_inside_a_completed_attempt_or_outside_any_fails():
    inside = ["Note: Starting true gmin stepping", "Error: singular matrix", "Note: True gmin stepping completed"]
    assert failures(inside) == ["Error: singular matrix"]
    assert failures(["Error: no such vector", "Note: Starting source stepping", "Note: Source stepping completed"]) == [
        "Error: no such vector"
    ]
