import numpy as np
import pytest
from scipy import signal

from krel import measure

F_EDGE = 20e6


def elliptic(gain=1.0, edge=F_EDGE, points=4001):
    """The 1 dB, 55 dB fifth-order prototype with its ripple edge at edge."""
    frequency = np.logspace(4, 9, points)
    zeros, poles, scale = signal.ellip(5, 1, 55, 2 * np.pi * edge, analog=True, output="zpk")
    _, response = signal.freqs_zpk(zeros, poles, scale, 2 * np.pi * frequency)
    return frequency, gain * response


def shaped(gain_db_at):
    """Magnitude response on a log grid from a gain function in dB."""
    frequency = np.logspace(4, 9, 5001)
    return frequency, 10 ** (gain_db_at(frequency) / 20)


# FREQUENCY RESPONSE

def test_edge_of_the_prototype():
    frequency, response = elliptic()
    # scipy places the edge where the gain last lies 1 dB below its passband maximum.
    assert measure.passband_edge(frequency, response) == pytest.approx(F_EDGE, rel=1e-4)
    assert measure.minus_3db_frequency(frequency, response) == pytest.approx(
        1.02487 * F_EDGE, rel=2e-4)


def test_edge_ignores_a_gain_offset():
    frequency, response = elliptic(gain=0.5, edge=10e6)
    assert measure.passband_edge(frequency, response) == pytest.approx(10e6, rel=1e-4)
    assert measure.dc_gain_db(frequency, response) == pytest.approx(-6.0206, abs=1e-3)


def test_edge_of_a_drooping_passband():
    # 2 dB of droop at 15 MHz, so the gain lies 1 dB down at 15 MHz / sqrt(2), where the
    # -3 dB point over 1.0247 would read 17.93 MHz.
    frequency, response = shaped(lambda f: np.maximum(-2 * (f / 15e6) ** 2, -100))
    assert measure.passband_edge(frequency, response) == pytest.approx(10.607e6, rel=2e-4)


def test_edge_of_the_prototype_with_droop():
    # The prototype with a droop of 0.5 dB at its edge, answered on a dense grid.
    def gain(f):
        _, response = signal.freqs_zpk(zeros, poles, scale, 2 * np.pi * f)
        return 20 * np.log10(np.abs(response)) - 0.5 * (f / F_EDGE) ** 2
    zeros, poles, scale = signal.ellip(5, 1, 55, 2 * np.pi * F_EDGE, analog=True,
                                       output="zpk")
    dense = np.linspace(15e6, 25e6, 200001)
    dense_gain = gain(dense)
    expected = dense[np.nonzero(dense_gain >= gain(np.array([1e4]))[0] - 1)[0][-1]]
    frequency, response = shaped(gain)
    edge = measure.passband_edge(frequency, response)
    assert edge == pytest.approx(expected, rel=3e-4)
    assert edge < 0.995 * F_EDGE


def test_edge_takes_the_last_crossing_below_the_stopband():
    # A dip to -1.3 dB at 5 MHz lies before the roll-off, whose -1 dB point is at
    # 30 MHz (10^0.1 - 1)^(1/8) = 25.34 MHz.
    def gain(f):
        dip = -1.3 * np.exp(-np.log(f / 5e6) ** 2 / 0.01)
        return dip - 10 * np.log10(1 + (f / 30e6) ** 8)
    frequency, response = shaped(gain)
    assert measure.passband_edge(frequency, response) == pytest.approx(25.34e6, rel=5e-4)


@pytest.mark.parametrize("peaks", [(0.5, 0.2), (0.2, 0.5)])
def test_edge_is_taken_from_the_highest_peak(peaks):
    # Peaks at 2 and 10 MHz in either order. The roll-off crosses 0.5 - 1 dB at
    # 30 MHz (10^0.05 - 1)^(1/8) = 23.07 MHz.
    def gain(f):
        bumps = (peaks[0] * np.exp(-np.log(f / 2e6) ** 2 / 0.01)
                 + peaks[1] * np.exp(-np.log(f / 10e6) ** 2 / 0.01))
        return bumps - 10 * np.log10(1 + (f / 30e6) ** 8)
    frequency, response = shaped(gain)
    assert measure.passband_edge(frequency, response) == pytest.approx(23.07e6, rel=5e-4)


def test_edge_search_beyond_the_data_fails():
    frequency, response = elliptic()
    keep = frequency < 30e6
    with pytest.raises(ValueError, match="cover"):
        measure.passband_edge(frequency[keep], response[keep])


def test_edge_takes_the_first_crossing():
    # A notch to -10 dB at 1 MHz comes before the roll-off at 30 MHz.
    def gain(f):
        notch = -10 * np.exp(-np.log(f / 1e6) ** 2 / 0.01)
        return notch - 10 * np.log10(1 + (f / 30e6) ** 8)
    frequency, response = shaped(gain)
    assert measure.minus_3db_frequency(frequency, response) < 1e6
    assert measure.minus_3db_frequency(frequency, response) > 0.8e6


def test_ripple_and_stopband_of_the_prototype():
    frequency, response = elliptic(gain=0.25)
    assert measure.ripple_db(frequency, response) == pytest.approx(1.0, abs=0.002)
    assert measure.stopband_attenuation_db(frequency, response) == pytest.approx(55.0, abs=0.05)


@pytest.mark.parametrize("bump_first", [True, False])
def test_ripple_spreads_peak_to_dip_in_either_order(bump_first):
    bump, dip = (1e6, 5e6) if bump_first else (5e6, 1e6)

    def gain(f):
        return (0.4 * np.exp(-np.log(f / bump) ** 2 / 0.02)
                - 0.9 * np.exp(-np.log(f / dip) ** 2 / 0.02))
    frequency, response = shaped(gain)
    assert measure.ripple_db(frequency, response, stop=10e6) == pytest.approx(1.3, abs=0.01)


@pytest.mark.parametrize("lobes", [(-45.0, -52.0), (-52.0, -45.0)])
def test_stopband_takes_the_higher_lobe(lobes):
    frequency = np.logspace(4, 9, 5001)
    gain_db = np.where(frequency < 1e6, -3.0, -70.0)
    gain_db[np.abs(np.log(frequency / 50e6)) < 0.05] = lobes[0]
    gain_db[np.abs(np.log(frequency / 150e6)) < 0.05] = lobes[1]
    response = 10 ** (gain_db / 20)
    # DC at -3 dB, so a sign slip would give -42 instead of +42.
    assert measure.stopband_attenuation_db(frequency, response) == pytest.approx(42.0, abs=1e-9)


def test_stopband_ignores_lobes_outside_the_band():
    frequency = np.logspace(4, 9, 5001)
    gain_db = np.where(frequency < 1e6, 0.0, -70.0)
    gain_db[np.abs(np.log(frequency / 30e6)) < 0.05] = -20.0
    gain_db[np.abs(np.log(frequency / 400e6)) < 0.05] = -20.0
    gain_db[np.abs(np.log(frequency / 100e6)) < 0.05] = -50.0
    response = 10 ** (gain_db / 20)
    assert measure.stopband_attenuation_db(frequency, response) == pytest.approx(50.0, abs=1e-9)


def test_notch_depth_of_the_prototype():
    frequency, response = elliptic(points=40001)
    # The prototype's zeros lie at 1.589 and 2.387 times its edge and are exact nulls,
    # so the sampled depth is large and the deeper of the two windows is not confused.
    first = measure.notch_depth_db(frequency, response, 1.589 * F_EDGE)
    second = measure.notch_depth_db(frequency, response, 2.387 * F_EDGE)
    assert first > 70 and second > 70
    # Between the zeros the gain recovers to the stopband lobes, about 55 dB down.
    between = measure.notch_depth_db(frequency, response, 1.95 * F_EDGE, width=0.05)
    assert 55.0 < between < 60.0


@pytest.mark.parametrize("depth", [20.0, 40.0])
def test_notch_depth_known_answer(depth):
    def gain(frequency):
        return np.where(np.abs(np.log(frequency / 30e6)) < 0.01, -depth, 0.0) - 6.0
    frequency, response = shaped(gain)
    assert measure.notch_depth_db(frequency, response, 30e6) == pytest.approx(depth, abs=0.2)
    # A window that misses the dip sees none.
    assert measure.notch_depth_db(frequency, response, 60e6) == pytest.approx(0.0, abs=1e-9)


def test_notch_window_outside_the_data_fails():
    frequency, response = elliptic()
    with pytest.raises(ValueError):
        measure.notch_depth_db(frequency, response, 950e6)
    with pytest.raises(ValueError):
        measure.notch_depth_db(frequency, response, 30e6, width=1.5)


def test_stopband_band_outside_the_data_fails():
    frequency, response = elliptic()
    keep = frequency < 150e6
    with pytest.raises(ValueError, match="cover"):
        measure.stopband_attenuation_db(frequency[keep], response[keep])


@pytest.mark.parametrize("function", [measure.passband_edge, measure.ripple_db,
                                      measure.stopband_attenuation_db, measure.dc_gain_db])
def test_response_garbled_fails(function):
    frequency, response = elliptic()
    broken = response.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        function(frequency, broken)
    with pytest.raises(ValueError):
        function(frequency[:-1], response)
    with pytest.raises(ValueError):
        function(frequency[::-1], response)
    with pytest.raises(ValueError):
        function(None, response)
    with pytest.raises(ValueError):
        function(frequency[:1], response[:1])


def test_response_that_never_falls_fails():
    frequency = np.logspace(4, 9, 101)
    with pytest.raises(ValueError, match="never falls"):
        measure.passband_edge(frequency, np.ones(frequency.size))


# NOISE

def noise_axis(points=256):
    # As ngspice writes dec 40 10 25meg, ending at 23.7 MHz.
    return 10 * 10 ** (np.arange(points) / 40)


def test_flat_noise():
    frequency = noise_axis()
    density = np.full(frequency.size, 100e-9)
    expected = 100e-9 * np.sqrt(20e6 - 10) * 1e6
    assert measure.integrated_noise_uv(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_noise_band_edges_are_used():
    frequency = noise_axis()
    density = np.where(frequency < 1e6, 200e-9, 0.0)
    expected = 200e-9 * np.sqrt(1e6 - 10) * 1e6
    assert measure.integrated_noise_uv(frequency, density) == pytest.approx(expected, rel=0.02)
    assert measure.integrated_noise_uv(frequency, density, start=1.1e6) == pytest.approx(0.0)


def test_noise_flicker():
    frequency = noise_axis()
    density = np.sqrt(1e-12 / frequency)
    expected = np.sqrt(1e-12 * np.log(20e6 / 10)) * 1e6
    assert measure.integrated_noise_uv(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_noise_record_ending_below_the_band_fails():
    # dec 40 10 20meg ends on its last grid point, 19.95 MHz.
    frequency = noise_axis(points=253)
    with pytest.raises(ValueError, match="do not cover"):
        measure.integrated_noise_uv(frequency, np.full(frequency.size, 100e-9))


@pytest.mark.parametrize("case", ["short", "negative", "complex", "nan", "low_start", "missing"])
def test_noise_garbled_fails(case):
    frequency = noise_axis()
    density = np.full(frequency.size, 100e-9)
    if case == "short":
        frequency, density = frequency[frequency < 10e6], density[frequency < 10e6]
    elif case == "negative":
        density[5] = -1e-9
    elif case == "complex":
        density = density * (1 + 1j)
    elif case == "nan":
        density[5] = np.nan
    elif case == "low_start":
        frequency, density = frequency[4:], density[4:]
    elif case == "missing":
        density = None
    with pytest.raises(ValueError):
        measure.integrated_noise_uv(frequency, density)


# TRANSIENT SPECTRA

def uneven_time(stop, step, seed=1):
    generator = np.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int(2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_thd_of_known_harmonics():
    time = uneven_time(2e-6, 0.25e-9)
    phase = 2 * np.pi * 2e6 * time
    values = (0.05 * np.sin(phase) + 0.5e-3 * np.sin(2 * phase) + 0.5e-3 * np.cos(3 * phase)
              + 0.5e-3 * np.sin(6 * phase))
    # Harmonic 6 is outside 2 to 5, so only two count.
    expected = 20 * np.log10(np.sqrt(2) * 0.5e-3 / 0.05)
    assert measure.thd_db(time, values, 2e6) == pytest.approx(expected, abs=0.05)


def test_thd_skips_the_settling():
    time = uneven_time(2.05e-6, 0.25e-9)
    phase = 2 * np.pi * 2e6 * time
    values = 0.05 * np.sin(phase) + 0.5e-3 * np.sin(5 * phase)
    values = values + np.where(time < 0.5e-6, 0.2 * np.exp(-time / 50e-9), 0.0)
    assert measure.thd_db(time, values, 2e6, settle=0.5e-6) == pytest.approx(-40.0, abs=0.05)
    assert measure.thd_db(time, values, 2e6) > -35


@pytest.mark.parametrize("case", ["coarse", "short", "nan", "no_frequency", "early_settle"])
def test_thd_garbled_fails(case):
    time = uneven_time(2e-6, 0.25e-9)
    values = np.sin(2 * np.pi * 2e6 * time)
    frequency, settle = 2e6, None
    if case == "coarse":
        time = np.linspace(0, 2e-6, 80)
        values = np.sin(2 * np.pi * 2e6 * time)
    elif case == "short":
        settle = 1.9e-6
    elif case == "nan":
        values[10] = np.nan
    elif case == "no_frequency":
        frequency = None
    elif case == "early_settle":
        settle = -1e-6
    with pytest.raises(ValueError):
        measure.thd_db(time, values, frequency, settle=settle)


@pytest.mark.parametrize("low, high, expected", [(0.1, 1e-3, 40.0), (1e-3, 0.1, -40.0)])
def test_alias_rejection_in_both_orders(low, high, expected):
    time = uneven_time(0.8e-6, 0.25e-9)
    values = low * np.sin(2 * np.pi * 5e6 * time + 0.3) + high * np.sin(2 * np.pi * 60e6 * time)
    assert measure.alias_rejection_db(time, values) == pytest.approx(expected, abs=0.05)


def test_alias_rejection_garbled_fails():
    time = uneven_time(0.8e-6, 0.25e-9)
    values = np.sin(2 * np.pi * 5e6 * time)
    with pytest.raises(ValueError):
        measure.alias_rejection_db(time, values, frequency_high=62e6)
    with pytest.raises(ValueError):
        measure.alias_rejection_db(time, values, frequency_low=60e6, frequency_high=5e6)
    with pytest.raises(ValueError):
        measure.alias_rejection_db(time, values, settle=0.7e-6)
    with pytest.raises(ValueError, match="no high tone"):
        measure.alias_rejection_db(np.linspace(0, 0.4e-6, 1601),
                                   np.zeros(1601))


# CALIBRATION LOOP

def loop_record(release, lock_edge, vdd=1.2, glitch=None, stop=4e-6):
    """A 25 MHz clock with edges at 5 ns + k 40 ns; locked rises 1 ns after
    clock edge lock_edge counted from the release."""
    time = np.arange(0, stop, 0.1e-9)
    clock = np.where(((time - 5e-9) % 40e-9 < 20e-9) & (time >= 5e-9), vdd, 0.0)
    reset_n = np.where(time >= release, vdd, 0.0)
    edges = 5e-9 + 40e-9 * np.arange(200)
    after = edges[edges > release]
    locked = np.where(time >= after[lock_edge - 1] + 1e-9, vdd, 0.0)
    if glitch is not None:
        locked = np.where((time >= glitch[0]) & (time < glitch[1]), vdd, locked)
    return time, clock, reset_n, locked


@pytest.mark.parametrize("cycles", [1, 46, 63])
def test_lock_cycles(cycles):
    time, clock, reset_n, locked = loop_record(210e-9, cycles)
    assert measure.lock_cycles(time, clock, reset_n, locked, 1.2) == cycles


def test_lock_before_release_is_ignored():
    time, clock, reset_n, locked = loop_record(210e-9, 20, glitch=(50e-9, 100e-9))
    assert measure.lock_cycles(time, clock, reset_n, locked, 1.2) == 20


def test_lock_counts_to_the_first_rise():
    time, clock, reset_n, locked = loop_record(210e-9, 10)
    later = np.where((time >= 1.5e-6) & (time < 1.6e-6), 0.0, locked)
    assert measure.lock_cycles(time, clock, reset_n, later, 1.2) == 10


def test_lock_garbled_fails():
    time, clock, reset_n, locked = loop_record(210e-9, 10)
    with pytest.raises(ValueError, match="never rises"):
        measure.lock_cycles(time, clock, reset_n, np.zeros(time.size), 1.2)
    with pytest.raises(ValueError, match="never released"):
        measure.lock_cycles(time, clock, np.zeros(time.size), locked, 1.2)
    with pytest.raises(ValueError, match="no clock edge"):
        measure.lock_cycles(time, np.zeros(time.size), reset_n, locked, 1.2)
    with pytest.raises(ValueError):
        measure.lock_cycles(time, clock[:-1], reset_n, locked, 1.2)
    with pytest.raises(ValueError):
        measure.lock_cycles(time, clock, reset_n, locked, None)
