import pathlib

import pytest

from krel import logic_figures

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


# SELF-CHECKING BENCH

def test_passing_bench_gives_its_counts():
    figures = logic_figures.bench_figures(read("logic_bench_passing.log"))
    assert figures == {"failures": 0, "cases": 22, "violations": 0,
                       "lock_cycles_least": 50, "lock_cycles_most": 50}


def test_failing_bench_gives_its_count():
    figures = logic_figures.bench_figures(read("logic_bench_failing.log"))
    assert figures["failures"] == 5
    assert figures["cases"] == 22


def test_lock_cycles_keep_their_order():
    text = read("logic_bench_passing.log").replace("lock_cycles 50 50", "lock_cycles 48 52")
    figures = logic_figures.bench_figures(text)
    assert (figures["lock_cycles_least"], figures["lock_cycles_most"]) == (48, 52)
    with pytest.raises(ValueError, match="above"):
        logic_figures.bench_figures(text.replace("lock_cycles 48 52", "lock_cycles 52 48"))


def test_bench_cut_short_fails():
    with pytest.raises(ValueError, match="no .*failures"):
        logic_figures.bench_figures(read("logic_bench_cut.log"))


def test_bench_timeout_fails():
    with pytest.raises(ValueError, match="timed out"):
        logic_figures.bench_figures(read("logic_bench_timeout.log"))


def test_garbled_count_fails():
    with pytest.raises(ValueError, match="garbled"):
        logic_figures.bench_figures(read("logic_bench_garbled.log"))


@pytest.mark.parametrize("line", ["failures -1", "failures", "failures 0.5", "failures O"])
def test_count_that_is_not_a_whole_number_fails(line):
    text = read("logic_bench_passing.log").replace("failures 0\n", line + "\n")
    with pytest.raises(ValueError, match="garbled"):
        logic_figures.bench_figures(text)


def test_repeated_count_fails():
    text = read("logic_bench_passing.log") + "failures 0\n"
    with pytest.raises(ValueError, match="twice"):
        logic_figures.bench_figures(text)


def test_bench_without_cases_fails():
    text = read("logic_bench_passing.log").replace("cases 22", "cases 0")
    with pytest.raises(ValueError, match="no case"):
        logic_figures.bench_figures(text)


def test_empty_output_fails():
    with pytest.raises(ValueError):
        logic_figures.bench_figures("")


# RESET TEST

def test_clean_reset_gives_zero():
    assert logic_figures.reset_figures(read("logic_reset_passing.log")) == {
        "reset_unknowns": 0, "scenarios": 5}


def test_unknown_outputs_are_counted():
    figures = logic_figures.reset_figures(read("logic_reset_unknowns.log"))
    assert figures["reset_unknowns"] == 25
    assert figures["scenarios"] == 5


def test_reset_cut_short_fails():
    with pytest.raises(ValueError, match="no reset_unknowns"):
        logic_figures.reset_figures(read("logic_reset_cut.log"))


def test_garbled_reset_count_fails():
    text = read("logic_reset_passing.log").replace("reset_unknowns 0", "reset_unknowns x")
    with pytest.raises(ValueError, match="garbled"):
        logic_figures.reset_figures(text)
