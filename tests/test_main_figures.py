import numpy as np
import pytest

from krel import main_figures

VDD = 1.2
STEP = 0.25e-9


def record(first_code=30, second_code=31, rises=(2.6e-6, 5.0e-6), harmonic=0.01,
           alias=0.01, current=1e-3):
    """A main.txt record with a known answer at every figure."""
    time = np.arange(0, 8.3e-6 + STEP / 2, STEP)
    data = {"time": time}
    data["clk"] = VDD * ((time - 5e-9) % 40e-9 < 20e-9)
    data["rst_n"] = VDD * (time > 410e-9)
    data["cal_req"] = VDD * ((time > 3.21e-6) & (time < 3.37e-6))

    # LOCKED AND CODE
    first, second = rises
    data["locked"] = VDD * (((time > first) & (time < 3.3e-6)) | (time > second))
    code = np.where(time < second, first_code, second_code)
    for bit in range(6):
        data[f"code{bit}"] = VDD * ((code >> bit) & 1)

    # TONES
    tone = (time >= main_figures.TONE[0]) & (time < main_figures.TONE[1])
    pair = time >= main_figures.PAIR[0]
    phase_tone = 2 * np.pi * 2e6 * time
    phase_low = 2 * np.pi * 5e6 * time
    output = np.where(tone, 0.05 * np.sin(phase_tone) + 0.05 * harmonic * np.sin(3 * phase_tone), 0)
    output += np.where(pair, 0.02 * np.sin(phase_low) + 0.02 * alias * np.sin(12 * phase_low), 0)
    data["output"] = output
    data["signal"] = np.zeros_like(time)
    data["supply_current"] = np.full_like(time, current)
    return data


def test_known_record():
    figures = main_figures.figures(record(), VDD)
    assert figures["first_code"] == 30
    assert figures["second_code"] == 31
    assert figures["recal_code_delta"] == 1
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["alias_reject_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-6)


def test_relock_count_starts_at_the_request():
    figures = main_figures.figures(record(rises=(2.6e-6, 4.0e-6)), VDD)
    # Clock edges rise at 5 ns + n 40 ns, so n = 81 to 99 lie between the request at
    # 3.21 us and the relock at 4.0 us
    assert figures["relock_cycles"] == 19


@pytest.mark.parametrize("codes", [(20, 25), (25, 20)])
def test_code_change_counts_in_either_direction(codes):
    figures = main_figures.figures(record(*codes), VDD)
    assert figures["recal_code_delta"] == 5


def test_rejection_and_distortion_scale():
    figures = main_figures.figures(record(harmonic=0.1, alias=0.001), VDD)
    assert figures["thd_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert figures["alias_reject_db"] == pytest.approx(60.0, abs=0.05)


def test_power_uses_the_supply_current():
    figures = main_figures.figures(record(current=2e-3), VDD)
    assert figures["power_mw"] == pytest.approx(2.4, rel=1e-6)


def test_a_single_lock_fails():
    data = record()
    data["locked"] = VDD * (data["time"] > 2.6e-6)
    with pytest.raises(ValueError):
        main_figures.figures(data, VDD)


def test_a_late_relock_fails():
    with pytest.raises(ValueError):
        main_figures.figures(record(rises=(2.6e-6, 6.5e-6)), VDD)


def test_missing_column_fails():
    data = record()
    del data["output"]
    with pytest.raises(KeyError):
        main_figures.figures(data, VDD)
