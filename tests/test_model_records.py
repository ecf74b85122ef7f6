import json
import pathlib
import re

import numpy as np
import pytest

from krel import model_parameters, model_records, spicedata, synthesis

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LOW, HIGH = 9e6, 10e6
STEP = 1e-9


def two_tones(tones=(0.020, 0.022), products=(2e-4, 1e-4), extra=(), settle=0.0, periods=2):
    """Two tones at 9 and 10 MHz with products at 8 and 11 MHz, and extra (frequency,
    amplitude) pairs, over whole periods of the 1 MHz spacing after settle."""
    time = np.arange(int(round((settle + periods * 1e-6) / STEP)) + 1) * STEP
    components = [(LOW, tones[0], 0.0), (HIGH, tones[1], 0.3), (2 * LOW - HIGH, products[0], 1.0),
                  (2 * HIGH - LOW, products[1], -0.7)]
    components += [(frequency, amplitude, 0.5) for frequency, amplitude in extra]
    values = sum(amplitude * np.sin(2 * np.pi * frequency * time + phase)
                 for frequency, amplitude, phase in components)
    return time, values


def card_parameters():
    """A complete set of the model card's parameters with round values."""
    otas, _, _ = synthesis.built_cells()
    parameters = {"gm_zero": 145e-6, "code_offset": 22.6, "alpha": 0.43, "limit": 0.29,
                  "delay": 160e-12, "replica_gain": 1.0, "divider_ratio": 0.1845,
                  "lead_resistance": 50.0, "capacitance_replica": 12e-12}
    for node in synthesis.STATES:
        parameters.update({f"capacitance_{node}": 0.4e-12, f"conductance_{node}": 2e-6,
                           f"cmim_{node}": 2.6e-12})
    for ota in otas:
        parameters[f"scale_{ota['into']}_{ota['from']}"] = 1.0
    return parameters


# TWO-TONE INTERMODULATION

def test_intermodulation_of_a_known_pair():
    time, values = two_tones()
    amplitudes = model_records.two_tone_amplitudes(time, values, LOW, HIGH)
    assert amplitudes == pytest.approx([0.020, 0.022, 2e-4, 1e-4], rel=1e-3)
    # The higher product, 0.2 mV at 8 MHz, against the weaker tone, 20 mV
    assert model_records.intermodulation_db(time, values, LOW, HIGH) == pytest.approx(
        -40.0, abs=0.01)


def test_intermodulation_of_a_product_twice_as_high():
    time, values = two_tones(products=(4e-4, 1e-4))
    assert model_records.intermodulation_db(time, values, LOW, HIGH) == pytest.approx(
        -33.98, abs=0.01)


@pytest.mark.parametrize("products", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_intermodulation_takes_the_higher_product(products):
    time, values = two_tones(products=products)
    assert model_records.intermodulation_db(time, values, LOW, HIGH) == pytest.approx(
        -40.0, abs=0.01)


@pytest.mark.parametrize("tones", [(0.020, 0.040), (0.040, 0.020)])
def test_intermodulation_against_the_weaker_tone(tones):
    time, values = two_tones(tones=tones)
    assert model_records.intermodulation_db(time, values, LOW, HIGH) == pytest.approx(
        -40.0, abs=0.01)


def test_intermodulation_ignores_other_products():
    # Second-order products at 1 and 19 MHz, the fifth order at 7 and 12 MHz and the
    # third-order sums at 28 and 29 MHz, all far above the products at 8 and 11 MHz
    extra = [(1e6, 5e-3), (19e6, 5e-3), (7e6, 5e-3), (12e6, 5e-3), (28e6, 5e-3), (29e6, 5e-3)]
    time, values = two_tones(products=(2e-6, 1e-6), extra=extra)
    assert model_records.intermodulation_db(time, values, LOW, HIGH) == pytest.approx(
        -80.0, abs=0.01)


def test_intermodulation_after_settling():
    time, values = two_tones(settle=3e-6)
    values = np.where(time < 3e-6, 0.5 * np.sin(2 * np.pi * 8e6 * time), values)
    assert model_records.intermodulation_db(time, values, LOW, HIGH, settle=3e-6) == \
        pytest.approx(-40.0, abs=0.01)


def write_record(path, time, values):
    """One record as ngspice's wrdata writes it: time and value on each line."""
    path.write_text("".join(f" {t:.9e}  {v:.9e} \n" for t, v in zip(time, values)))


def test_intermodulation_from_a_record_file(tmp_path):
    time, values = two_tones(periods=1)
    write_record(tmp_path / "two_tone.txt", time, values)
    time, (values,) = spicedata.read_wrdata(tmp_path / "two_tone.txt", 1)
    assert model_records.intermodulation_db(time, values, LOW, HIGH, points_per_period=1000) \
        == pytest.approx(-40.0, abs=0.01)


def test_cut_record_file_fails(tmp_path):
    time, values = two_tones(periods=1)
    write_record(tmp_path / "two_tone.txt", time, values)
    lines = (tmp_path / "two_tone.txt").read_text().splitlines()
    lines[-1] = lines[-1].split()[0]
    (tmp_path / "two_tone.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="columns"):
        spicedata.read_wrdata(tmp_path / "two_tone.txt", 1)


@pytest.mark.parametrize("low, high, message", [
    (10e6, 9e6, "in order"),
    (9.3e6, 10e6, "whole multiple"),
    (1e6, 2e6, "above zero"),
    (-9e6, 10e6, "positive"),
    (None, 10e6, "not a number"),
])
def test_intermodulation_rejects_bad_tones(low, high, message):
    time, values = two_tones()
    with pytest.raises(ValueError, match=message):
        model_records.intermodulation_db(time, values, low, high)


def test_intermodulation_rejects_a_missing_record():
    time, _ = two_tones()
    with pytest.raises(ValueError, match="missing"):
        model_records.intermodulation_db(time, None, LOW, HIGH)
    with pytest.raises(ValueError, match="differ in length"):
        model_records.intermodulation_db(time, np.zeros(10), LOW, HIGH)
    with pytest.raises(ValueError, match="no whole period"):
        model_records.intermodulation_db(time[:500], np.zeros(500), LOW, HIGH)


def test_intermodulation_without_tones_fails():
    time, _ = two_tones()
    with pytest.raises(ValueError, match="tone is missing"):
        model_records.intermodulation_db(time, np.zeros_like(time), LOW, HIGH)


# CODE STEPS AND SETTLING

@pytest.mark.parametrize("edges, largest, start", [
    ([15.0, 15.3, 15.9, 16.0], 100 * (15.9 / 15.3 - 1), 1),
    ([15.0, 15.6, 15.9, 16.0], 4.0, 0),
])
def test_code_steps(edges, largest, start):
    steps = model_records.code_steps(edges)
    assert steps["first_pct"] == pytest.approx(100 * (edges[1] / edges[0] - 1), rel=1e-9)
    assert steps["largest_pct"] == pytest.approx(largest, rel=1e-9)
    assert steps["largest_from"] == start
    assert steps["smallest_pct"] == pytest.approx(100 * (16.0 / 15.9 - 1), rel=1e-9)


def test_a_falling_edge_gives_a_negative_step():
    assert model_records.code_steps([16.0, 15.0, 15.5])["smallest_pct"] == pytest.approx(-6.25)


@pytest.mark.parametrize("edges", [[15.0], [15.0, 0.0], [15.0, np.nan]])
def test_code_steps_reject_bad_sweeps(edges):
    with pytest.raises(ValueError):
        model_records.code_steps(edges)


def test_settling_of_a_steady_and_a_growing_tone():
    time = np.arange(0, 10e-6 + STEP / 2, STEP)
    steady = np.sin(2 * np.pi * 2e6 * time)
    assert model_records.settled(time, steady, 2e6, 2e-6) < 1e-9
    # The amplitude grows by 1 % per microsecond, 4 % from one half of the window to the other
    growing = (1 + 0.01 * time / 1e-6) * steady
    assert model_records.settled(time, growing, 2e6, 2e-6) == pytest.approx(0.04 / 1.05, rel=0.02)


# DECKS

def test_tone_deck_sources():
    deck = model_records.tone_deck(card_parameters(), 19, "model_thd_test", 2e6, 100)
    sides = re.findall(r"^vin_([pn]) \S+ 0 dc 0.8 sin\(0.8 (\S+) (\S+)\)$", deck, re.MULTILINE)
    # 100 mVpp differential is 25 mV peak on each side in opposite phase
    assert sides == [("p", "0.025", "2000000"), ("n", "-0.025", "2000000")]
    resistors = re.findall(r"^rin_[pn] \S+ in[pn] 50$", deck, re.MULTILINE)
    assert resistors == ["rin_p in_p_source inp 50", "rin_n in_n_source inn 50"]
    assert "+ code=19\n" in deck
    assert "tran 2.5e-10 1.4e-05 0 2.5e-10" in deck


def test_two_tone_deck_sources():
    deck = model_records.two_tone_deck(card_parameters(), 19, "model_two_tone", LOW, HIGH, 50)
    tones = re.findall(r"^vin_([pn])_(low|high) .* sin\(\S+ (\S+) (\S+)\)$", deck, re.MULTILINE)
    assert tones == [("p", "low", "0.0125", "9000000"), ("p", "high", "0.0125", "10000000"),
                     ("n", "low", "-0.0125", "9000000"), ("n", "high", "-0.0125", "10000000")]


def test_sweep_deck_takes_each_code():
    deck = model_records.sweep_deck(card_parameters(), 63)
    assert deck.startswith("model_sweep_63\n")
    assert "+ code=63\n" in deck
    assert "wrdata model_sweep_63.txt output" in deck


def test_deck_without_a_parameter_fails():
    parameters = card_parameters()
    del parameters["limit"]
    with pytest.raises(model_records.RecordError, match="limit"):
        model_records.sweep_deck(parameters, 0)


# INPUTS

def test_parameters_read_back(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(card_parameters()))
    assert model_records.read_parameters(path)["gm_zero"] == 145e-6


@pytest.mark.parametrize("name, message", [
    ("model_records_parameters_absent.json", "missing"),
    ("model_records_parameters_garbled.json", "not JSON"),
    ("model_records_parameters_short.json", "gives no"),
])
def test_bad_parameters_fail(name, message):
    with pytest.raises(model_records.RecordError, match=message):
        model_records.read_parameters(CASES / name)


def test_bench_figures():
    figures = model_records.bench_figures(CASES / "model_records_bench.log")
    assert figures == {"model_code": 19.0, "edge_model_mhz": 20.0715,
                       "edge_transistor_mhz": 20.1885}


@pytest.mark.parametrize("name, message", [
    ("model_records_bench_cut.log", "edge_transistor_mhz"),
    ("model_records_bench_absent.log", "missing"),
])
def test_bad_bench_log_fails(name, message):
    with pytest.raises(model_records.RecordError, match=message):
        model_records.bench_figures(CASES / name)


def test_missing_record_fails(tmp_path):
    with pytest.raises(model_records.RecordError, match="missing"):
        model_records.read_record(tmp_path / "sweep.tt.json")


# TABLES

def sweep(edges, ripple, stopband, lock):
    return {"edge": [edge * 1e6 for edge in edges], "ripple_db": ripple, "stopband_db": stopband,
            "lock_code": lock, "edge_model_mhz": edges[lock], "edge_transistor_mhz": 20.1,
            **model_records.code_steps(edges)}


@pytest.mark.parametrize("ripple, stopband", [
    ([3.0, 1.2, 0.9, 3.0], [20.0, 50.0, 45.0, 20.0]),
    ([3.0, 0.9, 1.2, 3.0], [20.0, 45.0, 50.0, 20.0]),
])
def test_lock_table_takes_the_worst_code_in_band(ripple, stopband):
    # Codes 1 and 2 lie in the band, codes 0 and 3 outside it with worse figures
    table = model_records.lock_table({"tt": sweep([18.0, 19.5, 20.5, 22.0], ripple, stopband, 1)})
    assert table[-1].endswith("| 1.20 | 45.0 |")


def test_range_table_without_a_code_in_band():
    table = model_records.range_table({"ss_hot": sweep([17.0, 18.0, 19.1], [1.0] * 3,
                                                       [50.0] * 3, 2)})
    assert "| 19.10 (0.955) | **no** | **none** |" in table[-1]
