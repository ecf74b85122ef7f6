import numpy as np

# The edge of a 1 dB ripple elliptic filter is where its gain last lies within
# 1 dB of the passband maximum, as scipy.signal.ellip places it. The search
# ends at the stopband's start.
EDGE_RIPPLE_DB = 1.0
EDGE_SEARCH_STOP = 40e6


# INPUT CHECKS

def _as_array(values, name, complex_allowed=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values)
        complex_given = np.iscomplexobj(array)
        if not complex_given or complex_allowed:
            array = array.astype(complex if complex_allowed else float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if complex_given and not complex_allowed:
        raise ValueError(f"{name} is complex where a real value is needed")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _axis_and_values(axis, values, axis_name, values_name, minimum_points=2,
                     complex_allowed=False):
    axis = _as_array(axis, axis_name)
    values = _as_array(values, values_name, complex_allowed)
    if axis.size != values.size:
        raise ValueError(f"{axis_name} and {values_name} differ in length")
    if axis.size < minimum_points:
        raise ValueError(f"{axis_name} has fewer than {minimum_points} points")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{axis_name} is not strictly increasing")
    return axis, values


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _check_band(axis, start, stop, name):
    start, stop = _number(start, f"{name} start"), _number(stop, f"{name} stop")
    if not start < stop:
        raise ValueError(f"{name} band is empty ({start} to {stop})")
    if start < axis[0] * (1 - 1e-9) or stop > axis[-1] * (1 + 1e-9):
        raise ValueError(f"data from {axis[0]:g} to {axis[-1]:g} do not cover "
                         f"the {name} band {start:g} to {stop:g}")


# FREQUENCY RESPONSE

def gain_db(response):
    """Gain in dB of a complex or magnitude response."""
    magnitude = np.abs(_as_array(response, "response", complex_allowed=True))
    if np.any(magnitude <= 0):
        raise ValueError("response has a zero magnitude")
    return 20 * np.log10(magnitude)


def _response_db(frequency, response):
    frequency, response = _axis_and_values(frequency, response, "frequency",
                                           "response", complex_allowed=True)
    if frequency[0] <= 0:
        raise ValueError("frequency must be positive")
    return frequency, gain_db(response)


def _gain_at(frequency, gain, point):
    # Interpolate in log frequency, as the data are usually log-spaced.
    return float(np.interp(np.log(point), np.log(frequency), gain))


def _band_gain(frequency, gain, start, stop):
    inside = (frequency > start) & (frequency < stop)
    edges = [_gain_at(frequency, gain, start), _gain_at(frequency, gain, stop)]
    return np.concatenate([edges, gain[inside]])


def _crossing(frequency, gain, low, target):
    """Frequency between points low and low + 1 where the gain passes target,
    interpolated in log frequency."""
    high = low + 1
    fraction = (gain[low] - target) / (gain[low] - gain[high])
    log_frequency = np.log(frequency[low]) + fraction * (
        np.log(frequency[high]) - np.log(frequency[low]))
    return float(np.exp(log_frequency))


def minus_3db_frequency(frequency, response):
    """First frequency where the gain falls 3 dB below the gain at the
    lowest frequency, which is taken as DC."""
    frequency, gain = _response_db(frequency, response)
    target = gain[0] - 3.0
    below = np.nonzero(gain < target)[0]
    if below.size == 0:
        raise ValueError("gain never falls 3 dB below DC")
    index = below[0]
    if index == 0:
        raise ValueError("gain is below the -3 dB level at the first point")
    return _crossing(frequency, gain, index - 1, target)


def passband_edge(frequency, response):
    """Highest frequency below the stopband's start at which the gain still
    lies within 1 dB of its maximum there. A drooping passband gives a low edge."""
    frequency, gain = _response_db(frequency, response)
    _check_band(frequency, frequency[0], EDGE_SEARCH_STOP, "edge search")
    below = frequency < EDGE_SEARCH_STOP
    band_frequency = np.append(frequency[below], EDGE_SEARCH_STOP)
    band = np.append(gain[below], _gain_at(frequency, gain, EDGE_SEARCH_STOP))
    target = band.max() - EDGE_RIPPLE_DB
    index = np.nonzero(band >= target)[0][-1]
    if index == band.size - 1:
        raise ValueError(f"gain never falls {EDGE_RIPPLE_DB:g} dB below its maximum "
                         f"below {EDGE_SEARCH_STOP:g}")
    return _crossing(band_frequency, band, index, target)


def dc_gain_db(frequency, response):
    frequency, gain = _response_db(frequency, response)
    return float(gain[0])


def ripple_db(frequency, response, start=100e3, stop=None):
    """Spread of the gain (max - min) from start to stop, by default to the
    passband edge."""
    if stop is None:
        stop = passband_edge(frequency, response)
    frequency, gain = _response_db(frequency, response)
    _check_band(frequency, start, stop, "ripple")
    band = _band_gain(frequency, gain, start, stop)
    return float(band.max() - band.min())


def stopband_attenuation_db(frequency, response, start=40e6, stop=200e6):
    """DC gain less the highest gain from start to stop."""
    frequency, gain = _response_db(frequency, response)
    _check_band(frequency, start, stop, "stopband")
    band = _band_gain(frequency, gain, start, stop)
    return float(gain[0] - band.max())


def notch_depth_db(frequency, response, center, width=0.1):
    """DC gain less the lowest gain within center * (1 -+ width), the depth of
    a transmission zero near center."""
    center, width = _number(center, "notch centre"), _number(width, "notch width")
    if not 0 < width < 1:
        raise ValueError("notch width must lie between 0 and 1")
    frequency, gain = _response_db(frequency, response)
    start, stop = center * (1 - width), center * (1 + width)
    _check_band(frequency, start, stop, "notch")
    band = _band_gain(frequency, gain, start, stop)
    return float(gain[0] - band.min())


# NOISE

def integrated_noise_uv(frequency, density, start=10.0, stop=20e6):
    """RMS noise in uV from an output density in V/sqrt(Hz), integrated
    from start to stop by the trapezoid rule on the density squared."""
    frequency, density = _axis_and_values(frequency, density, "frequency",
                                          "density")
    if frequency[0] <= 0:
        raise ValueError("frequency must be positive")
    if np.any(density < 0):
        raise ValueError("noise density is negative")
    _check_band(frequency, start, stop, "noise")
    power = density ** 2
    inside = (frequency > start) & (frequency < stop)
    band_frequency = np.concatenate([[start], frequency[inside], [stop]])
    band_power = np.interp(band_frequency, frequency, power)
    return float(np.sqrt(np.trapezoid(band_power, band_frequency)) * 1e6)


# TRANSIENT SPECTRA

def _whole_periods(time, values, frequency, settle, points_per_period,
                   highest_harmonic):
    time, values = _axis_and_values(time, values, "time", "values")
    frequency = _number(frequency, "tone frequency")
    if not frequency > 0:
        raise ValueError("tone frequency must be positive")
    settle = time[0] if settle is None else _number(settle, "settle time")
    if settle < time[0]:
        raise ValueError("settle time lies before the record")
    period = 1.0 / frequency
    periods = int(np.floor((time[-1] - settle) / period * (1 + 1e-9)))
    if periods < 1:
        raise ValueError("record holds no whole period after settling")
    start = time[-1] - periods * period

    # Linear resampling of a coarse record makes its own harmonics, so the
    # raw step must resolve the highest harmonic by 8 points.
    first = max(int(np.searchsorted(time, start)) - 1, 0)
    largest_step = np.max(np.diff(time[first:]))
    if largest_step > period / (8 * highest_harmonic):
        raise ValueError("record is too coarse for the spectrum")

    # Resample onto a uniform grid, since ngspice's time step varies.
    points = periods * points_per_period
    grid = start + np.arange(points) * (period / points_per_period)
    return np.interp(grid, time, values), periods


def tone_amplitudes(time, values, frequency, harmonics, settle=None,
                    points_per_period=64):
    """Amplitudes of the given multiples of frequency, from an FFT over the
    last whole periods of the record after settle, by default its start."""
    harmonics = [int(h) for h in harmonics]
    if not harmonics or min(harmonics) < 1:
        raise ValueError("harmonic numbers must be 1 or more")
    if 2 * max(harmonics) >= points_per_period:
        raise ValueError("points per period too few for the harmonics")
    uniform, periods = _whole_periods(time, values, frequency, settle,
                                      points_per_period, max(harmonics))
    spectrum = np.fft.rfft(uniform) * 2 / uniform.size
    return np.array([abs(spectrum[h * periods]) for h in harmonics])


def thd_db(time, values, frequency, settle=None, points_per_period=64):
    """Harmonics 2 to 5 against the fundamental, in dBc."""
    amplitudes = tone_amplitudes(time, values, frequency, range(1, 6), settle,
                                 points_per_period)
    if amplitudes[0] <= 0:
        raise ValueError("no fundamental in the record")
    distortion = np.sqrt(np.sum(amplitudes[1:] ** 2))
    return float(20 * np.log10(distortion / amplitudes[0]))


def alias_rejection_db(time, values, frequency_low=5e6, frequency_high=60e6,
                       settle=None, points_per_period=256):
    """Output amplitude at frequency_low over output amplitude at
    frequency_high in dB, positive when the high tone is rejected, from an
    FFT over whole periods of the low tone."""
    frequency_low = _number(frequency_low, "low tone frequency")
    frequency_high = _number(frequency_high, "high tone frequency")
    if not 0 < frequency_low < frequency_high:
        raise ValueError("tone frequencies must be positive and in order low, high")
    ratio = frequency_high / frequency_low
    if abs(ratio - round(ratio)) > 1e-9:
        raise ValueError("high tone is not a multiple of the low tone")
    low, high = tone_amplitudes(time, values, frequency_low,
                                [1, int(round(ratio))], settle,
                                points_per_period)
    if high <= 0:
        raise ValueError("no high tone in the record")
    return float(20 * np.log10(low / high))


# CALIBRATION LOOP

def _rising_edges(time, values, threshold):
    above = values > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def lock_cycles(time, clock, reset_n, locked, vdd):
    """Rising clock edges after the release of reset_n, up to and including
    the edge at which locked rises.

    Edges are taken through vdd/2. The release is the first rising edge of
    reset_n, and the rise of locked is its first rising edge after it. The
    clock edge that makes locked rise comes just before it, so we count the
    clock edges strictly after the release and no later than the rise of
    locked."""
    time, clock = _axis_and_values(time, clock, "time", "clock")
    _, reset_n = _axis_and_values(time, reset_n, "time", "reset_n")
    _, locked = _axis_and_values(time, locked, "time", "locked")
    vdd = _number(vdd, "vdd")
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    threshold = vdd / 2
    releases = _rising_edges(time, reset_n, threshold)
    if releases.size == 0:
        raise ValueError("reset_n is never released")
    release = releases[0]
    rises = _rising_edges(time, locked, threshold)
    rises = rises[rises > release]
    if rises.size == 0:
        raise ValueError("locked never rises after the release")
    edges = _rising_edges(time, clock, threshold)
    counted = int(np.count_nonzero((edges > release) & (edges <= rises[0])))
    if counted == 0:
        raise ValueError("no clock edge between the release and the rise of locked")
    return counted
