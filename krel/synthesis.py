import os
import pathlib
import re
import sys
import tomllib

import numpy as np
from numpy.polynomial import Polynomial
from scipy import optimize, signal

from krel import measure, ngspice

# PROTOTYPE
ORDER = 5
RIPPLE_DB = 1.0
STOPBAND_DB = 55.0
STOPBAND_EDGE = 1.529     # rad/s, where the prototype reaches its stopband
DROP_BELOW = 0.001        # every coupling of the table is built; only structural zeros are smaller

# SCALING TO SILICON
F_EDGE = 20e6
C_NODE = 3e-12            # per side
REPLICA_UNITS = 4         # unit OTAs and unit capacitors per side in the replica
CMIM_AREA = 1.5e-3        # F/m^2
CMIM_PERIMETER = 0.04e-9  # F/m
GRID = 5e-9
CMIM_PROBE = 40e-6      # side of the cmim that reads each corner's capacitance scale

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuit"
CELLS = ["biquad_src.spice", "biquad_mid.spice", "integ_load.spice"]
SIZES = CIRCUIT / "sizes.spice"
LIMITS = ROOT / "signoff" / "krel.limits.toml"
CHARACTERISATION = ROOT / "build" / "synthesis"

# Instances outside the three cells that load a node. The output buffer sits on V3.
EXTRA_LOADS = {"v3": ["buffer"]}

STATES = ["v1", "x2", "v2", "x4", "v3"]
SOURCES = ["vin"] + STATES
NODES = ["v1", "v2", "v3"]

# ARCHITECTURE VALUES TO MATCH
ELEMENTS = {"c1": 1.7379, "c2": 0.4911, "l2": 0.8068, "c3": 2.5145,
            "c4": 0.1786, "l4": 0.9825, "c5": 1.9844}
ELEMENT_TOLERANCE = 0.001
TABLE = {
    ("v1", "vin"): 0.603, ("v1", "v1"): -0.464, ("v1", "x2"): -0.928,
    ("v1", "x4"): -0.111, ("v1", "v3"): -0.004,
    ("x2", "v1"): 0.524, ("x2", "v2"): -0.568,
    ("v2", "vin"): 0.086, ("v2", "v1"): -0.066, ("v2", "x2"): 0.555,
    ("v2", "x4"): -0.465, ("v2", "v3"): -0.016,
    ("x4", "v2"): 0.657, ("x4", "v3"): -0.393,
    ("v3", "vin"): 0.012, ("v3", "v1"): -0.009, ("v3", "x2"): 0.077,
    ("v3", "x4"): 1.133, ("v3", "v3"): -0.465,
}
TABLE_TOLERANCE = 0.002

# SIGNALS OF THE MAIN BENCH
# Differential peaks by frequency. Each set starts at zero phase, as main applies it.
MAIN_SIGNALS = [{2e6: 50e-3}, {5e6: 25e-3, 60e6: 25e-3}]


class SynthesisError(RuntimeError):
    pass


# PROTOTYPE AND LADDER

def prototype():
    """Zeros, poles and gain of the elliptic prototype, edge at 1 rad/s."""
    return signal.ellip(ORDER, RIPPLE_DB, STOPBAND_DB, 1.0, analog=True, output="zpk")


def _real_polynomial(roots, gain=1.0):
    coefficients = gain * Polynomial.fromroots(roots).coef
    if np.max(np.abs(coefficients.imag)) > 1e-9 * np.max(np.abs(coefficients)):
        raise SynthesisError("roots do not come in conjugate pairs")
    return Polynomial(coefficients.real)


def _mirror(polynomial):
    """p(-s)"""
    signs = (-1.0) ** np.arange(polynomial.coef.size)
    return Polynomial(polynomial.coef * signs)


def _polynomial_square_root(polynomial):
    """Square root of a polynomial that is a perfect square, top down."""
    coefficients = polynomial.coef[::-1]
    degree = (coefficients.size - 1) // 2
    root = np.zeros(degree + 1)
    root[0] = np.sqrt(coefficients[0])
    for index in range(1, degree + 1):
        known = sum(root[j] * root[index - j] for j in range(1, index))
        root[index] = (coefficients[index] - known) / (2 * root[0])
    result = Polynomial(root[::-1])
    if not np.allclose((result * result).coef, polynomial.coef, rtol=0, atol=1e-9):
        raise SynthesisError("reflection polynomial is not a perfect square")
    return result


def reflection_polynomial(denominator, numerator):
    """F(s) with D(s)D(-s) - N(s)N(-s) = F(s)F(-s), for an odd order.

    The roots of D D* - N N* are double on the j axis, which np.roots
    resolves poorly, so we take the square root of the even part in
    u = w^2 instead."""
    even = denominator * _mirror(denominator) - numerator * _mirror(numerator)
    coefficients = even.coef[::2] * (-1.0) ** np.arange(even.coef[::2].size)
    if abs(coefficients[0]) > 1e-9:
        raise SynthesisError("odd-order prototype has no reflection zero at DC")
    square = _polynomial_square_root(Polynomial(coefficients[1:]))
    frequencies = np.sort(np.sqrt(square.roots().real))
    scale = np.sqrt(coefficients[-1])
    reflection = Polynomial([0, 1.0])
    for frequency in frequencies:
        reflection = reflection * Polynomial([frequency ** 2, 0, 1.0])
    return scale * reflection


def _divide_exactly(polynomial, divisor, what):
    quotient, remainder = divmod(polynomial, divisor)
    if np.max(np.abs(remainder.coef)) > 1e-8 * np.max(np.abs(polynomial.coef)):
        raise SynthesisError(f"{what} leaves a remainder in the extraction")
    return quotient


def _zero_section(numerator, denominator, zero, shunt_name, tank_name):
    """Remove the shunt capacitor that moves a zero of transmission to zero, then the
    series tank that makes it. Returns the shunt, the tank's C and L, and the remaining
    immittance as numerator and denominator, seen from the far side of the tank."""
    s = Polynomial([0, 1.0])
    point = 1j * zero
    tank_zero = Polynomial([zero ** 2, 0, 1])
    shunt = (numerator(point) / denominator(point) / point).real
    remainder = _divide_exactly(numerator - shunt * s * denominator, tank_zero, shunt_name)
    residue = (denominator(point) / (point * remainder(point))).real
    rest = _divide_exactly(denominator - residue * s * remainder, tank_zero, tank_name)
    return shunt, 1 / residue, residue / zero ** 2, remainder, rest


def ladder_elements():
    """C1, C2 || L2, C3, C4 || L4, C5 of the pi ladder by zero shifting,
    with Rs = RL = 1."""
    zeros, poles, gain = prototype()
    denominator = _real_polynomial(poles)
    numerator = _real_polynomial(zeros, gain)
    reflection = reflection_polynomial(denominator, numerator)

    # The sign of F that cancels the top term of D + F starts the ladder
    # with a shunt capacitor.
    if denominator.coef[-1] * reflection.coef[-1] > 0:
        reflection = -reflection
    admittance_num = denominator - reflection
    admittance_den = denominator + reflection

    zero_frequencies = np.sort(np.abs(zeros.imag))[::2]
    first, second = zero_frequencies

    # C1 WITH TANK C2 || L2, THEN C3 WITH TANK C4 || L4
    c1, c2, l2, impedance_den, impedance_num = _zero_section(
        admittance_num, admittance_den, first, "C1", "tank 2")
    c3, c4, l4, remainder, last = _zero_section(
        impedance_den, impedance_num, second, "C3", "tank 4")

    # SHUNT C5 AND THE LOAD
    if last.degree() != 0 or remainder.degree() != 1:
        raise SynthesisError("the last section is not a capacitor beside a resistor")
    c5 = remainder.coef[1] / last.coef[0]
    load = last.coef[0] / remainder.coef[0]
    if abs(load - 1) > 1e-6:
        raise SynthesisError(f"the load comes out at {load:.6f} ohm, not 1")
    return {"c1": c1, "c2": c2, "l2": l2, "c3": c3, "c4": c4, "l4": l4, "c5": c5}


def ladder_state_space(elements):
    """States V1, V2, V3, I2, I4 driven by the source voltage."""
    c1, c2, c3, c4, c5 = (elements[name] for name in ["c1", "c2", "c3", "c4", "c5"])
    nodal = np.array([[c1 + c2, -c2, 0],
                      [-c2, c2 + c3 + c4, -c4],
                      [0, -c4, c4 + c5]])

    # Node currents from V1, V2, V3, I2, I4 and the source, Rs = RL = 1.
    currents = np.array([[-1, 0, 0, -1, 0, 1],
                         [0, 0, 0, 1, -1, 0],
                         [0, 0, -1, 0, 1, 0]], dtype=float)
    derivatives = np.linalg.solve(nodal, currents)
    a = np.zeros((5, 5))
    b = np.zeros(5)
    a[:3] = derivatives[:, :5]
    b[:3] = derivatives[:, 5]
    a[3, [0, 1]] = [1 / elements["l2"], -1 / elements["l2"]]
    a[4, [1, 2]] = [1 / elements["l4"], -1 / elements["l4"]]
    return a, b


def state_response(a, b, frequencies):
    """Every state's response to the input at each angular frequency."""
    size = a.shape[0]
    matrices = 1j * frequencies[:, None, None] * np.eye(size) - a
    return np.linalg.solve(matrices, np.broadcast_to(b, (frequencies.size, size))[..., None])[..., 0]


def transfer_function(a, b, output):
    """Zeros, poles and gain from the input to state output."""
    c = np.zeros((1, a.shape[0]))
    c[0, output] = 1
    numerator, denominator = signal.ss2tf(a, b[:, None], c, np.zeros((1, 1)))
    numerator = np.trim_zeros(np.where(np.abs(numerator[0]) < 1e-10, 0, numerator[0]), "f")
    return np.roots(numerator), np.roots(denominator), numerator[0] / denominator[0]


def check_ladder(elements):
    """Poles, zeros and response of the ladder against the prototype."""
    zeros, poles, _ = prototype()
    a, b = ladder_state_space(elements)
    ladder_zeros, ladder_poles, _ = transfer_function(a, b, 2)
    if not np.allclose(np.sort_complex(ladder_poles), np.sort_complex(poles), atol=1e-6):
        raise SynthesisError("ladder poles differ from the prototype")
    if not np.allclose(np.sort_complex(ladder_zeros), np.sort_complex(zeros), atol=1e-6):
        raise SynthesisError("ladder zeros differ from the prototype")
    frequencies = np.logspace(-2, 1.5, 2000)
    _, expected = signal.freqs_zpk(zeros, poles, prototype()[2], frequencies)
    ladder = 2 * state_response(a, b, frequencies)[:, 2]
    error = np.max(np.abs(ladder - expected))
    if error > 1e-6:
        raise SynthesisError(f"ladder response differs from the prototype by {error:.2e}")
    return error


# GM TABLE

def peak_gain(a, b, state):
    """Highest magnitude of one state's response, refined around the
    largest sample of a dense sweep."""
    frequencies = np.logspace(-3, 2, 5001)
    magnitude = np.abs(state_response(a, b, frequencies)[:, state])
    index = int(np.argmax(magnitude))
    if index == 0:
        return float(magnitude[0])
    low, high = frequencies[max(index - 1, 0)], frequencies[min(index + 1, frequencies.size - 1)]
    result = optimize.minimize_scalar(
        lambda w: -abs(state_response(a, b, np.array([w]))[0, state]),
        bounds=(low, high), method="bounded", options={"xatol": 1e-10})
    return max(float(-result.fun), float(magnitude[index]))


def gm_table(elements):
    """Entries (into, from) in units of gu, every state scaled to peak at
    the output level and the input scaled for 0 dB at DC."""
    a, b = ladder_state_space(elements)
    input_scale = 1 / abs(np.linalg.solve(-a, b)[2])
    b = b * input_scale
    output_peak = peak_gain(a, b, 2)
    peaks = np.array([peak_gain(a, b, state) for state in range(5)]) / output_peak
    scaled_a = a * peaks[None, :] / peaks[:, None]
    scaled_b = b / peaks

    # Ladder order V1 V2 V3 I2 I4 to cell order v1 x2 v2 x4 v3
    position = {"v1": 0, "v2": 1, "v3": 2, "x2": 3, "x4": 4}
    table = {}
    for into in STATES:
        row = position[into]
        table[(into, "vin")] = float(scaled_b[row])
        for source in STATES:
            table[(into, source)] = float(scaled_a[row, position[source]])
    return table, dict(zip(["v1", "v2", "v3", "x2", "x4"], peaks))


def check_table(table):
    worst = 0.0
    for key, value in table.items():
        expected = TABLE.get(key, 0.0)
        if abs(value - expected) > TABLE_TOLERANCE:
            raise SynthesisError(f"k_{key[0]}_{key[1]} is {value:+.4f}, the architecture "
                                 f"gives {expected:+.3f}")
        worst = max(worst, abs(value - expected))
    return worst


def kept_entries(table, digits=5):
    """Entries that are built, rounded as written to the netlist.

    Dropping the small entries lifts the DC gain by about 0.1 dB, so the
    input column is scaled again for 0 dB."""
    kept = {key: value for key, value in table.items() if abs(value) >= DROP_BELOW}
    a, b = table_state_space(kept)
    correction = 1 / abs(np.linalg.solve(-a, b)[STATES.index("v3")])
    return {key: round(value * (correction if key[1] == "vin" else 1.0), digits)
            for key, value in kept.items()}


def table_state_space(entries):
    """Matrices of a table in cell order v1 x2 v2 x4 v3."""
    a = np.zeros((5, 5))
    b = np.zeros(5)
    for (into, source), value in entries.items():
        row = STATES.index(into)
        if source == "vin":
            b[row] = value
        else:
            a[row, STATES.index(source)] = value
    return a, b


def ideal_response(entries):
    """Figures of the table's ideal response, edge at 1 rad/s."""
    a, b = table_state_space(entries)
    output = STATES.index("v3")
    frequencies = np.logspace(-3, np.log10(20), 40001)
    response = state_response(a, b, frequencies)[:, output]
    hertz = frequencies * F_EDGE
    zeros, poles, _ = transfer_function(a, b, output)
    upper = zeros[zeros.imag > 0]
    return {
        "dc_gain_db": float(20 * np.log10(abs(np.linalg.solve(-a, b)[output]))),
        "ripple_db": measure.ripple_db(hertz, response),
        "edge_ratio": measure.passband_edge(hertz, response) / F_EDGE,
        "minus_3db_ratio": measure.minus_3db_frequency(hertz, response) / F_EDGE,
        "stopband_db": measure.stopband_attenuation_db(hertz, response,
                                                       start=STOPBAND_EDGE * F_EDGE,
                                                       stop=20 * F_EDGE),
        "stopband_40_200_db": measure.stopband_attenuation_db(hertz, response),
        "zeros": sorted(float(abs(zero)) for zero in upper),
        "zero_real_parts": [float(zero.real) for zero in upper],
        "highest_pole_q": float(max(abs(pole) / (-2 * pole.real) for pole in poles)),
        "stable": bool(np.all(poles.real < 0)),
    }


def signal_peak(response, amplitudes, frequencies, points=64):
    """Steady-state peak of a sum of sines, each of the given amplitude through the given
    complex response, all starting at zero phase, over one period of their common frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or np.any(frequencies <= 0):
        raise SynthesisError("signal frequencies must be positive")
    if np.any(np.asarray(amplitudes) < 0):
        raise SynthesisError("signal amplitudes must not be negative")
    common = frequencies.min()
    for frequency in frequencies:
        ratio = frequency / common
        if abs(ratio - round(ratio)) > 1e-9:
            raise SynthesisError("the tones of a signal must be multiples of the lowest")
    count = int(round(frequencies.max() / common)) * points

    def wave(time):
        return sum(amplitude * np.abs(gain) * np.sin(2 * np.pi * frequency * time + np.angle(gain))
                   for amplitude, gain, frequency in zip(amplitudes, response, frequencies))

    # The largest sample, refined between its neighbours
    step = 1 / (count * common)
    samples = np.abs(wave(np.arange(count) * step))
    centre = int(np.argmax(samples)) * step
    refined = optimize.minimize_scalar(lambda time: -abs(wave(time)),
                                       bounds=(centre - step, centre + step), method="bounded",
                                       options={"xatol": step * 1e-6})
    return float(max(-refined.fun, samples.max()))


def node_swing(entries, signals=MAIN_SIGNALS):
    """Largest per-side peak of any state of the ideal table under each signal in turn, in V,
    and the state that carries it. Amplitudes are differential peaks, so a side carries half."""
    a, b = table_state_space(entries)
    largest, where = 0.0, None
    for signal_set in signals:
        frequencies = np.array(sorted(signal_set))
        amplitudes = [signal_set[frequency] for frequency in frequencies]
        responses = state_response(a, b, frequencies / F_EDGE)
        for index, state in enumerate(STATES):
            peak = signal_peak(responses[:, index], amplitudes, frequencies) / 2
            if peak > largest:
                largest, where = peak, state
    if where is None:
        raise SynthesisError("no state carries the signals")
    return largest, where


# CELL NETLISTS

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise SynthesisError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_instances(path):
    """Subcircuit instances of a cell file as (name, nodes, subcircuit,
    parameters)."""
    if not path.is_file():
        raise SynthesisError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    instances = []
    for line in lines:
        if not line.lower().startswith("x"):
            continue
        words = re.sub(r"\s*=\s*", "=", line).split()
        positional = [word for word in words if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        instances.append((positional[0].lower(), [node.lower() for node in positional[1:-1]],
                          positional[-1].lower(), parameters))
    return instances


def split_pin(pin):
    """Node and side of a pin such as v1p, with inp and inn as vin."""
    if len(pin) < 2 or pin[-1] not in "pn":
        raise SynthesisError(f"pin {pin} is not a p or n side")
    node = pin[:-1]
    return ("vin" if node == "in" else node), pin[-1]


def differential(pins, instance):
    """Node and sign of a pin pair in the order p n or n p."""
    (first, first_side), (second, second_side) = (split_pin(pin) for pin in pins)
    if first != second or {first_side, second_side} != {"p", "n"}:
        raise SynthesisError(f"{instance} joins {pins[0]} and {pins[1]} as one pair")
    return first, (1 if first_side == "p" else -1)


def evaluate_sum(expression, parameters):
    """Value of a k expression, a sum of parameters and numbers."""
    total = 0.0
    for term in expression.strip("{}' ").split("+"):
        term = term.strip()
        if term in parameters:
            total += parameters[term]
        else:
            try:
                total += spice_number(term)
            except SynthesisError:
                raise SynthesisError(f"{term!r} in {expression} is not a written parameter")
    return total


def read_cells(magnitudes):
    """OTAs, negative resistors and wire loads of the three cells.

    magnitudes maps k_<into>_<from> to its value. An OTA whose k is not
    written is reported as dropped and left out."""
    otas, negres, wires, dropped = [], [], {}, []
    for cell in CELLS:
        for name, nodes, subcircuit, parameters in read_instances(CIRCUIT / cell):
            where = f"{cell} {name}"
            if subcircuit == "ota":
                source, input_sign = differential(nodes[0:2], where)
                into, output_sign = differential(nodes[2:4], where)
                key = f"k_{into}_{source}"
                written = parameters.get("k", "").strip("{}' ")
                if written != key:
                    raise SynthesisError(f"{where} is wired from {source} into {into} "
                                         f"but reads k={written}")
                if key not in magnitudes:
                    dropped.append(where)
                    continue
                otas.append({"name": where, "into": into, "from": source,
                             "sign": input_sign * output_sign, "k": magnitudes[key]})
            elif subcircuit == "negres":
                node, _ = differential(nodes[0:2], where)
                negres.append({"name": where, "node": node,
                               "k": evaluate_sum(parameters.get("k", ""), magnitudes)})
            elif subcircuit == "cparasitic":
                node, side = split_pin(nodes[0])
                value = spice_number(parameters.get("c", "0"))
                wires.setdefault(node, {"p": 0.0, "n": 0.0})[side] += value
    return otas, negres, wires, dropped


def check_signs(entries, otas):
    """Every built entry is exactly one OTA with the entry's sign."""
    found = {}
    for ota in otas:
        key = (ota["into"], ota["from"])
        if key in found:
            raise SynthesisError(f"{ota['name']} repeats k_{key[0]}_{key[1]}")
        found[key] = ota
        if np.sign(entries[key]) != ota["sign"]:
            raise SynthesisError(f"{ota['name']} is wired {'+' if ota['sign'] > 0 else '-'} "
                                 f"but k_{key[0]}_{key[1]} is {entries[key]:+.4f}")
    missing = sorted(set(entries) - set(found))
    if missing:
        raise SynthesisError("no OTA for " + ", ".join(f"k_{a}_{b}" for a, b in missing))


# CAPACITORS

CORNER_MODELS = """.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.temp {temp}
.param vdd={vdd}
.include {circuit}/ota.spice
.include {circuit}/negres.spice
.include {circuit}/dac.spice
.include {circuit}/buffer.spice
.include {circuit}/replica.spice
"""

FIXTURE = """node_capacitance
{models}
* BIAS AT CODE 32
vdd vdd 0 {{vdd}}
vcm vcm 0 0.8
vhold hold 0 0.8
vreference_p vrefp 0 0.95
vreference_n vrefn 0 0.65
ibias_dac vdd ibias 10u
ibias_buffer vdd buffer_bias 10u
vlow low 0 0
vhigh high 0 {{vdd}}
xdac ibias low low low low low high vcm vtail vcasc vload vdd 0 dac
{fixtures}
.control
ac lin 1 {frequency} {frequency}
{prints}
.endc
.end
"""

MEASURE_FREQUENCY = 20e6

# OTA inputs and outputs of each fixture kind; hold is the AC-grounded 0.80 V
OTA_PINS = {
    "ota_output": "hold hold {node}_p {node}_n",
    "ota_input": "{node}_p {node}_n hold hold",
    "ota_both": "{node}_p {node}_n {node}_n {node}_p",
}


def fixture_lines(name, instances, trim_pins="low high high low low", buffer_bias="buffer_bias",
                  current_drive=False):
    """One node driven by a differential AC source at 0.80 V, every other pin held at AC
    ground, so the source current is the node's own admittance. The cancellation's trim
    defaults to six steps, which moves a node's capacitance by a few fF only. With
    current_drive, an AC current of 0.5 A per side is injected instead, and the node's own
    common-mode feedback sets its level, so that 1 / (v(p) - v(n)) is its admittance."""
    if current_drive:
        lines = [f"* {name.upper()}",
                 f"i{name}_p 0 {name}_p dc 0 ac 0.5",
                 f"i{name}_n 0 {name}_n dc 0 ac -0.5"]
    else:
        lines = [f"* {name.upper()}",
                 f"v{name}_p {name}_p 0 dc 0.8 ac 0.5",
                 f"v{name}_n {name}_n 0 dc 0.8 ac -0.5"]
    for index, instance in enumerate(instances):
        label = f"x{name}_{index}"
        if instance["kind"] in OTA_PINS:
            pins = OTA_PINS[instance["kind"]].format(node=name)
            lines.append(f"{label} {pins} vcm vtail vcasc vload vdd 0 ota k={instance['k']:.6g}")
        elif instance["kind"] == "negres":
            lines.append(f"{label} {name}_p {name}_n vtail vcasc {trim_pins} vdd 0 negres "
                         f"k={instance['k']:.6g}")
        elif instance["kind"] == "wire":
            lines.append(f"{label}_p {name}_p 0 cparasitic c={instance['c']:.6g}")
            lines.append(f"{label}_n {name}_n 0 cparasitic c={instance['c']:.6g}")
        elif instance["kind"] == "buffer":
            lines.append(f"{label} {name}_p {name}_n {label}_out_p {label}_out_n {buffer_bias} vdd 0 "
                         f"buffer")
        elif instance["kind"] == "replica":
            # Integrating, by default with unit capacitors of 1 um that add almost nothing
            lines.append(f"{label} vrefp vrefn vcm vtail vcasc high low high low {name}_p {name}_n "
                         f"vdd 0 replica w_cap={instance.get('side', 1e-6):.6g}")
        elif instance["kind"] == "capacitor":
            for side in "pn":
                lines.append(f"{label}_c{side} {name}_{side} 0 cap_cmim "
                             f"w={instance['side']:.6g} l={instance['side']:.6g}")
        elif instance["kind"] == "cmim":
            for side in "pn":
                lines.append(f"{label}_r{side} {name}_{side} {label}_lead_{side} 0 rppd w=10u l=1.6u")
                lines.append(f"{label}_c{side} {label}_lead_{side} 0 cap_cmim "
                             f"w={instance['side']:.6g} l={instance['side']:.6g}")
        else:
            raise SynthesisError(f"unknown instance kind {instance['kind']}")
    return lines


def node_instances(otas, negres, wires):
    """What each state node carries besides its capacitors."""
    nodes = {}
    for node in STATES:
        sides = wires.get(node, {"p": 0.0, "n": 0.0})
        if abs(sides["p"] - sides["n"]) > 1e-18:
            raise SynthesisError(f"node {node} has unequal wire loads on its two sides")
        instances = []
        for ota in otas:
            if ota["into"] == node and ota["from"] == node:
                instances.append({"kind": "ota_both", "k": ota["k"]})
            elif ota["into"] == node:
                instances.append({"kind": "ota_output", "k": ota["k"]})
            elif ota["from"] == node:
                instances.append({"kind": "ota_input", "k": ota["k"]})
        instances += [{"kind": "negres", "k": n["k"]} for n in negres if n["node"] == node]
        if sides["p"] > 0:
            instances.append({"kind": "wire", "c": sides["p"]})
        instances += [{"kind": kind} for kind in EXTRA_LOADS.get(node, [])]
        nodes[node] = instances
    nodes["replica"] = [{"kind": "replica"}]
    return nodes


def corner_models(corner=None):
    """Model header of a corner of the locked limits, the typical one by default."""
    corner = corner or {"process": "tt", "temp": 27, "vdd": 1.2}
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" \
        / "ngspice" / "models"
    return CORNER_MODELS.format(models=kit, circuit=CIRCUIT, process=corner["process"],
                                res=corner.get("res", "typ"), cap=corner.get("cap", "typ"),
                                temp=corner["temp"], vdd=corner["vdd"])


def sign_off_corners():
    """The corners of the locked limits."""
    with open(LIMITS, "rb") as limits:
        corners = tomllib.load(limits).get("corner", [])
    if not corners:
        raise SynthesisError(f"{LIMITS} has no corner")
    return corners


def typical_models():
    return corner_models()


def measure_capacitance(nodes, folder=CHARACTERISATION, models=None):
    """Per-side capacitance of every node at its operating point and code 32, in F, at the
    typical corner unless models gives the header of another."""
    models = typical_models() if models is None else models
    fixtures, prints = [], []
    for name, instances in nodes.items():
        fixtures += fixture_lines(name, instances)
        prints.append(f"let c_{name} = imag(-i(v{name}_p)) / (2*pi*{MEASURE_FREQUENCY:g}) / 0.5")
        prints.append(f"print c_{name}")
    deck = FIXTURE.format(models=models, fixtures="\n".join(fixtures),
                          prints="\n".join(prints), frequency=f"{MEASURE_FREQUENCY:g}")
    log = ngspice.run(deck, folder)
    found = dict(re.findall(r"^c_(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE))
    missing = sorted(set(nodes) - set(found))
    if missing:
        raise SynthesisError("no capacitance printed for " + ", ".join(missing))
    return {name: float(found[name]) for name in nodes}


def built_cells():
    """OTAs, negative resistors and wire loads of the cells, checked against the kept table."""
    entries = kept_entries(gm_table(ladder_elements())[0])
    otas, negres, wires, _ = read_cells({f"k_{a}_{b}": abs(v) for (a, b), v in entries.items()})
    check_signs(entries, otas)
    return otas, negres, wires


def read_parameter(name):
    """One value written to the sizes file."""
    found = re.findall(rf"^\.param {name}=([0-9.eE+-]+)$", SIZES.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SynthesisError(f"{SIZES} has {len(found)} values of {name}")
    return float(found[0])


def read_sides():
    """Capacitor sides written to the sizes file, by node."""
    text = SIZES.read_text()
    found = dict(re.findall(r"^\.param w_cap_(\w+)=([0-9.eE+-]+)", text, re.MULTILINE))
    missing = [node for node in STATES + ["replica"] if node not in found]
    if missing:
        raise SynthesisError(f"{SIZES} has no capacitor side for {', '.join(missing)}")
    return {node: float(value) for node, value in found.items()}


def centred_cmim(node_parasitic, replica_unit, scale):
    """cmim of a node whose capacitance error against the replica's unit is centred over the
    corners. Each argument holds one value per corner: the node's parasitic capacitance, the
    replica's capacitance per unit, and the cmim's scale against the area and perimeter
    figures of cmim_capacitance. It returns that cmim as those figures give it, and the
    largest error left."""
    node_parasitic, replica_unit, scale = (np.asarray(values, dtype=float) for values in
                                           (node_parasitic, replica_unit, scale))
    if not node_parasitic.size == replica_unit.size == scale.size > 0:
        raise SynthesisError("centring needs one value per corner for each capacitance")

    def errors(cmim):
        return (cmim * scale + node_parasitic) / replica_unit - 1

    def imbalance(cmim):
        error = errors(cmim)
        return error.max() + error.min()

    low, high = 0.5 * C_NODE, 1.5 * C_NODE
    if not imbalance(low) < 0 < imbalance(high):
        raise SynthesisError("no cmim centres the node's error over the corners")
    cmim = optimize.brentq(imbalance, low, high, xtol=1e-18)
    return cmim, float(np.max(np.abs(errors(cmim))))


def cmim_side(capacitance):
    """Side of a square cap_cmim of the given capacitance, on the grid."""
    if capacitance <= 0:
        raise SynthesisError(f"no room for a capacitor of {capacitance * 1e15:.1f} fF")
    side = (-4 * CMIM_PERIMETER + np.sqrt((4 * CMIM_PERIMETER) ** 2
                                          + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)
    return round(side / GRID) * GRID


def cmim_capacitance(side):
    return CMIM_AREA * side ** 2 + CMIM_PERIMETER * 4 * side


# OUTPUT

def read_leads():
    """Width and length of the lead resistor in front of every state node's cmim, which the
    cells must share."""
    leads = {}
    for cell in CELLS:
        for name, nodes, subcircuit, parameters in read_instances(CIRCUIT / cell):
            if subcircuit != "rppd":
                continue
            node, _ = split_pin(nodes[0])
            if node in STATES:
                leads[f"{cell} {name}"] = (spice_number(parameters.get("w", "0")),
                                           spice_number(parameters.get("l", "0")))
    if not leads:
        raise SynthesisError("no lead resistor on any state node")
    if len(set(leads.values())) > 1:
        raise SynthesisError("the state nodes' lead resistors differ: "
                             + ", ".join(f"{name} {w * 1e6:g}/{l * 1e6:g} um"
                                         for name, (w, l) in sorted(leads.items())))
    return next(iter(leads.values()))


def termination(entries, node="v3"):
    """Per-side conductance of a node's self-coupled OTA, in S. A self-coupled OTA of k
    draws k gu per volt of differential voltage, and a side moves by half of it."""
    return 2 * abs(entries[(node, node)]) * np.pi * F_EDGE * C_NODE


def sizes_text(entries, sides, replica_typical, swing, v3_others, lead, wires):
    """The sizes file: k values, unit values, capacitor sides, V3 as the buffer sees it,
    leads and wires, and the largest node swing."""
    lines = ["* Generated by krel/synthesis.py, do not edit.", "",
             "* TRANSCONDUCTANCES IN UNITS OF GU"]
    for into in STATES:
        for source in SOURCES:
            if (into, source) in entries:
                lines.append(f".param k_{into}_{source}={abs(entries[(into, source)]):.5f}")
    gu_us = 2 * np.pi * F_EDGE * C_NODE / 2 * 1e6
    lines += ["", "* UNIT TRANSCONDUCTANCE",
              f".param f_edge={F_EDGE / 1e6:g}e6", f".param gu_us={gu_us:.3f}",
              f".param c_node={C_NODE:g}", "", "* CAPACITOR SIDES"]
    lines += [f".param w_cap_{node}={sides[node] * 1e6:.3f}e-6" for node in STATES + ["replica"]]
    lines += ["* the replica's unit cmim at the typical corner",
              f".param c_cap_replica={replica_typical * 1e15:.2f}e-15"]
    lines += ["", "* NODE V3 AS THE BUFFER SEES IT",
              "* Per side: the termination's conductance, and the capacitance of V3's OTAs and",
              "* wires, without its cmim and the buffer",
              f".param g_termination_v3={termination(entries) * 1e6:.3f}e-6",
              f".param c_v3_others={v3_others * 1e15:.2f}e-15"]
    lines += ["", "* LEADS AND WIRE LOADS PER SIDE",
              f".param w_lead={lead[0] * 1e6:g}e-6", f".param l_lead={lead[1] * 1e6:g}e-6"]
    lines += [f".param c_wire_{node}={wires.get(node, {'p': 0.0})['p'] * 1e15:g}e-15"
              for node in STATES]
    lines += ["", "* LARGEST NODE SWING PER SIDE",
              "* Of the ideal table, under main's 2 MHz tone and then its 5 plus 60 MHz pair",
              f".param node_swing={swing * 1e3:.3f}e-3"]
    return "\n".join(lines) + "\n"


def main():
    # LADDER
    elements = ladder_elements()
    error = check_ladder(elements)
    print("Ladder by zero shifting, Rs = RL = 1, edge 1 rad/s")
    print("  " + "  ".join(f"{name.upper()} {value:.4f}" for name, value in elements.items()))
    for name, value in elements.items():
        if abs(value - ELEMENTS[name]) > ELEMENT_TOLERANCE:
            raise SynthesisError(f"{name.upper()} is {value:.4f}, the architecture gives "
                                 f"{ELEMENTS[name]:.4f}")
    print(f"  matches the prototype's poles and zeros, response within {error:.1e}")

    # GM TABLE
    table, peaks = gm_table(elements)
    worst = check_table(table)
    print("State peaks before scaling: "
          + "  ".join(f"{node} {value:.4f}" for node, value in peaks.items()))
    print(f"Gm table in gu, worst difference from the architecture {worst:.4f}")
    print("  into " + "".join(f"{source:>9}" for source in SOURCES))
    for into in STATES:
        cells = [f"{table[(into, s)]:+9.4f}" if abs(table[(into, s)]) > 1e-12 else " " * 9
                 for s in SOURCES]
        print(f"  {into:>4} " + "".join(cells))
    entries = kept_entries(table)
    dropped = sorted(key for key, value in table.items() if 0 < abs(value) < DROP_BELOW)
    print("Dropped below {:g}: ".format(DROP_BELOW)
          + ", ".join(f"k_{a}_{b} ({table[(a, b)]:+.4f})" for a, b in dropped))
    print(f"  {len(entries)} OTAs, sum |k| = {sum(abs(v) for v in entries.values()):.3f} gu")

    # IDEAL RESPONSE
    full = ideal_response(table)
    built = ideal_response(entries)
    print("Ideal response                 full table    as built")
    rows = [("DC gain (dB)", "dc_gain_db", ".4f"), ("ripple to the edge (dB)", "ripple_db", ".4f"),
            ("edge, 1 dB below the peak", "edge_ratio", ".4f"),
            ("-3 dB point / 1 rad/s", "minus_3db_ratio", ".5f"),
            ("stopband from 1.529 (dB)", "stopband_db", ".2f"),
            ("stopband 2 to 10 (dB)", "stopband_40_200_db", ".2f"),
            ("highest pole Q", "highest_pole_q", ".2f")]
    for label, key, form in rows:
        print(f"  {label:<26}{full[key]:>12{form}}{built[key]:>12{form}}")
    print("  {:<26}{:>12}{:>12}".format(
        "zeros (rad/s)", " ".join(f"{z:.3f}" for z in full["zeros"]),
        " ".join(f"{z:.3f}" for z in built["zeros"])))
    if not built["stable"]:
        raise SynthesisError("the table as built is unstable")

    # CELL WIRING
    otas, negres, wires, dropped_present = read_cells(
        {f"k_{a}_{b}": abs(v) for (a, b), v in entries.items()})
    check_signs(entries, otas)
    print(f"Signs of {len(otas)} OTAs agree with the cell wiring")
    if dropped_present:
        print("  still in the cells and ignored: " + ", ".join(dropped_present))

    # CAPACITORS
    # The replica's cmim gives C_NODE per unit at tt. Each node's cmim is then centred over
    # the sign-off corners against the replica as built, since the OTA outputs' capacitance
    # grows near load saturation at 105 C while the replica's precharged side has none of it.
    # Each node carries a probe cmim with its lead, so that the lead's own capacitance counts,
    # and the bare probe is taken off again.
    # V3 is measured once more without the buffer and the cmim, for the buffer's bench.
    nodes = node_instances(otas, negres, wires)
    nodes["v3_others"] = [instance for instance in nodes["v3"] if instance["kind"] != "buffer"]
    for node in STATES:
        nodes[node].append({"kind": "cmim", "side": CMIM_PROBE})
    nodes["cmim_unit"] = [{"kind": "capacitor", "side": CMIM_PROBE}]
    corners = sign_off_corners()
    typical = next(index for index, corner in enumerate(corners) if corner["process"] == "tt")
    first = measure_capacitance(nodes, CHARACTERISATION / "replica", corner_models())
    replica_cmim = (C_NODE - first["replica"] / REPLICA_UNITS) \
        / (first["cmim_unit"] / cmim_capacitance(CMIM_PROBE))
    sides = {"replica": cmim_side(replica_cmim)}
    nodes["replica"] = [{"kind": "replica", "side": sides["replica"]}]

    measured = [measure_capacitance(nodes, CHARACTERISATION / corner["name"], corner_models(corner))
                for corner in corners]
    scale = [values["cmim_unit"] / cmim_capacitance(CMIM_PROBE) for values in measured]
    replica_unit = [values["replica"] / REPLICA_UNITS for values in measured]
    print("Node capacitance per side at code 32, from the operating point (fF)")
    print("  node    parasitic at " + ", ".join(c["name"] for c in corners)
          + "   cmim at tt  side (um)  worst error (%)")
    for node in STATES:
        parasitic = [values[node] - values["cmim_unit"] for values in measured]
        cmim, worst = centred_cmim(parasitic, replica_unit, scale)
        sides[node] = cmim_side(cmim)
        print(f"  {node:>7} " + " ".join(f"{value * 1e15:6.1f}" for value in parasitic)
              + f"{cmim_capacitance(sides[node]) * scale[typical] * 1e15:10.1f}"
              f"{sides[node] * 1e6:10.3f}{100 * worst:9.2f}")
    print(f"  replica unit " + " ".join(f"{value * 1e15:6.1f}" for value in replica_unit)
          + f"{sides['replica'] * 1e6:20.3f}")

    v3_others = measured[typical]["v3_others"]
    replica_typical = cmim_capacitance(sides["replica"]) * scale[typical]
    print(f"  V3 without the buffer {v3_others * 1e15:.1f} fF")

    # SWING
    swing, where = node_swing(entries)
    print(f"Largest node swing of the ideal table under main's signals: {swing * 1e3:.2f} mV "
          f"per side, on {where}")
    print(f"V3's termination {termination(entries) * 1e6:.1f} uS per side")

    SIZES.write_text(sizes_text(entries, sides, replica_typical, swing, v3_others, read_leads(),
                                wires))
    print(f"Wrote {SIZES.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (SynthesisError, ValueError) as error:
        print(f"synthesis: {error}", file=sys.stderr)
        sys.exit(1)
