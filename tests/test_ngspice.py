import pytest

from krel import ngspice


def fatal_lines(text):
    return [line for line in text.splitlines() if ngspice.FATAL.search(line)]


def test_resolved_singular_matrix_is_not_fatal():
    log = ("Warning: singular matrix:  check node n.x1.nr1#i2\n\n"
           "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert fatal_lines(log) == []


@pytest.mark.parametrize("line", [
    "Error: no such vector v(out)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 1e-21: trouble with node",
    "Note: Transient op started",
    "Error on line 12 or its substitute:",
])
def test_failures_are_fatal(line):
    assert fatal_lines("Circuit: deck\n" + line + "\n") == [line]


def test_title_must_be_a_plain_name():
    assert ngspice.deck_name("calibrate_response_locked\n.end\n") == "calibrate_response_locked"
    with pytest.raises(ngspice.SimulationError):
        ngspice.deck_name("../escape deck\n.end\n")
