import importlib.util
import pathlib
import re
import sys

import pytest

from krel.trim_table import logic_table

ROOT = pathlib.Path(__file__).resolve().parent.parent


def read(path):
    return (ROOT / path).read_text()


def load_runner():
    spec = importlib.util.spec_from_file_location("logic_runner", ROOT / "bench" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# BENCH AGAINST THE LOGIC

def bench_entries(text):
    """The self-checking bench's trim for each eighth of the code range."""
    body = re.search(r"function automatic int expected_trim(.*?)endfunction", text, re.DOTALL)
    if not body:
        raise ValueError("no expected_trim")
    found = dict(re.findall(r"^\s*(\d+|default): expected_trim = (\d+);", body.group(1),
                            re.MULTILINE))
    entries = [found.get(str(index)) for index in range(7)] + [found.get("default")]
    if None in entries:
        raise ValueError("expected_trim misses an eighth of the range")
    return [int(entry) for entry in entries]


def test_bench_trims_follow_the_logic():
    trims, _ = logic_table(read("rtl/krel_cal.sv"))
    assert bench_entries(read("rtl/tb/krel_cal_tb.sv")) == [trims[8 * eighth + 1] for eighth in range(8)]


def test_a_changed_bench_entry_is_seen():
    changed = read("rtl/tb/krel_cal_tb.sv").replace("4: expected_trim = 9;",
                                                     "4: expected_trim = 10;")
    assert bench_entries(changed)[4] == 10


def output_ports(text):
    return re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", text, re.MULTILINE)


def test_reset_test_watches_every_output():
    ports = output_ports(read("rtl/krel_cal.sv"))
    assert len(ports) == 7
    watched = re.search(r"assign outputs = \{([^}]*)\};", read("rtl/tb/krel_cal_reset_tb.sv"))
    assert watched
    assert sorted(name.strip() for name in watched.group(1).split(",")) == sorted(ports)


# RUNNER

def test_failing_tool_stops_the_bench(tmp_path):
    runner = load_runner()
    with pytest.raises(runner.SimulationError, match="exited with 3"):
        runner.run([sys.executable, "-c", "print('failures 0'); raise SystemExit(3)"],
                   tmp_path, "tool.log")
    assert "failures 0" in (tmp_path / "tool.log").read_text()


def test_missing_tool_stops_the_bench(tmp_path):
    runner = load_runner()
    with pytest.raises(runner.SimulationError):
        runner.run([tmp_path / "no_such_simulator"], tmp_path, "tool.log")


def test_missing_kit_stops_the_bench(monkeypatch, tmp_path):
    runner = load_runner()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(runner.SimulationError, match="no kit model"):
        runner.kit_cells()
