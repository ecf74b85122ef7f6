import argparse
import datetime
import json
import pathlib
import re
import sys

import numpy as np

from krel import measure, model_parameters, ngspice, spicedata

ROOT = pathlib.Path(__file__).resolve().parent.parent
RECORDS = ROOT / "build" / "records"
MODEL = ROOT / "build" / "model" / "krel_filter.osdi"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]
CODES = model_parameters.CODES

# SOURCES
SOURCE_OHMS = 50          # per side
COMMON_MODE = 0.8

# CODE SWEEP
TARGET_EDGE = 20e6
EDGE_BAND = (19.2e6, 20.8e6)
POINTS_PER_DECADE = 1000
SAME_EDGE = 1e-3          # against the bench's own run of the model, at 200 points a decade

# DISTORTION
# Every transient settles for SETTLE and then runs a fixed count of whole periods. The step is
# held to a fixed fraction of the period, the spectrum is taken over whole periods only.
SETTLE = 4e-6
THD_FREQUENCY = 2e6
THD_AMPLITUDES_MVPP = [50, 100, 200, 400, 800]
THD_AMPLITUDE_MVPP = 100
THD_FREQUENCIES = [1e6, 2e6, 5e6, 10e6]
THD_PERIODS = 20
STEPS_PER_PERIOD = 2000
SPEC_THD_DBC = -35.0
SETTLED = 1e-3            # the fundamental over each half of the window agrees to this

# TWO TONES
TONES = (9e6, 10e6)
TONE_MVPP = 50
TONE_PERIODS = 10         # periods of the tones' spacing
TONE_STEP = 0.1e-9


class RecordError(RuntimeError):
    pass


# DECKS

HEADER = """{title}
.model krel_model krel_filter
{card}
"""

AC_SOURCES = """* DIFFERENTIAL INPUT THROUGH THE SOURCE RESISTANCE
vin_p in_p_source 0 dc {cm} ac 0.5
rin_p in_p_source inp {ohms}
vin_n in_n_source 0 dc {cm} ac 0.5 180
rin_n in_n_source inn {ohms}
"""

TONE_SOURCES = """* DIFFERENTIAL TONE THROUGH THE SOURCE RESISTANCE
vin_p in_p_source 0 dc {cm} sin({cm} {side:.9g} {frequency:.9g})
rin_p in_p_source inp {ohms}
vin_n in_n_source 0 dc {cm} sin({cm} {minus:.9g} {frequency:.9g})
rin_n in_n_source inn {ohms}
"""

TWO_TONE_SOURCES = """* TWO DIFFERENTIAL TONES IN SERIES, THROUGH THE SOURCE RESISTANCE
vin_p_low in_p_low 0 dc {cm} sin({cm} {side:.9g} {low:.9g})
vin_p_high in_p_source in_p_low dc 0 sin(0 {side:.9g} {high:.9g})
rin_p in_p_source inp {ohms}
vin_n_low in_n_low 0 dc {cm} sin({cm} {minus:.9g} {low:.9g})
vin_n_high in_n_source in_n_low dc 0 sin(0 {minus:.9g} {high:.9g})
rin_n in_n_source inn {ohms}
"""

FILTER = """
nfilter inp inn outp outn krel_model

.control
{analysis}
let output = v(outp) - v(outn)
wrdata {name}.txt output
.endc
.end
"""


def deck(parameters, code, title, sources, analysis):
    try:
        card = model_parameters.model_card(parameters, code)
    except KeyError as error:
        raise RecordError(f"the model parameters give no {error.args[0]}") from error
    return (HEADER.format(title=title, card=card) + sources
            + FILTER.format(analysis=analysis, name=title))


def sweep_deck(parameters, code):
    sources = AC_SOURCES.format(cm=COMMON_MODE, ohms=SOURCE_OHMS)
    analysis = f"ac dec {POINTS_PER_DECADE} 10k 1g"
    return deck(parameters, code, f"model_sweep_{code:02d}", sources, analysis)


def tone_deck(parameters, code, title, frequency, amplitude_mvpp):
    side = amplitude_mvpp / 1000 / 4
    sources = TONE_SOURCES.format(cm=COMMON_MODE, ohms=SOURCE_OHMS, side=side, minus=-side,
                                  frequency=frequency)
    step = 1 / frequency / STEPS_PER_PERIOD
    stop = SETTLE + THD_PERIODS / frequency
    return deck(parameters, code, title, sources, f"tran {step:.6g} {stop:.9g} 0 {step:.6g}")


def two_tone_deck(parameters, code, title, low, high, amplitude_mvpp):
    side = amplitude_mvpp / 1000 / 4
    sources = TWO_TONE_SOURCES.format(cm=COMMON_MODE, ohms=SOURCE_OHMS, side=side, minus=-side,
                                      low=low, high=high)
    stop = SETTLE + TONE_PERIODS / (high - low)
    return deck(parameters, code, title, sources,
                f"tran {TONE_STEP:.6g} {stop:.9g} 0 {TONE_STEP:.6g}")


# INPUTS

def parameters_path(corner):
    return RECORDS / f"model.{corner}" / "spec" / "model" / corner / "model_parameters.json"


def read_parameters(path):
    """The characterisation's parameters, checked against the model card."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON: {error}") from error
    if not isinstance(parameters, dict):
        raise RecordError(f"{path} holds no table of parameters")
    try:
        model_parameters.model_card(parameters, -1)
    except KeyError as error:
        raise RecordError(f"{path} gives no {error.args[0]}") from error
    except (TypeError, ValueError) as error:
        raise RecordError(f"{path} holds a parameter that is not a number") from error
    return parameters


def bench_figures(path):
    """The model bench's own figures at the lock code, as its log prints them."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    text = path.read_text(errors="replace")
    figures = {}
    for name in ["model_code", "edge_model_mhz", "edge_transistor_mhz"]:
        found = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not found:
            raise RecordError(f"{path} prints no {name}")
        figures[name] = float(found.group(1))
    return figures


# MEASUREMENTS

def sweep_figures(frequency, response):
    """Edge, ripple to the edge and stopband of one response."""
    return {"edge": measure.passband_edge(frequency, response),
            "ripple_db": measure.ripple_db(frequency, response),
            "stopband_db": measure.stopband_attenuation_db(frequency, response)}


def code_steps(edges):
    """Steps of the edge between neighbouring codes, in percent of the lower code's edge.
    Returns the first step, the largest step with its lower code, and the smallest step."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError("the sweep needs at least two codes")
    if not np.all(np.isfinite(edges)) or np.any(edges <= 0):
        raise ValueError("every edge of the sweep must be positive")
    steps = 100 * (edges[1:] / edges[:-1] - 1)
    largest = int(np.argmax(steps))
    return {"first_pct": float(steps[0]), "largest_pct": float(steps[largest]),
            "largest_from": largest, "smallest_pct": float(np.min(steps))}


def two_tone_amplitudes(time, values, low, high, settle=None, points_per_period=None):
    """Amplitudes at low, high, 2 low - high and 2 high - low, from an FFT over whole periods
    of the spacing high - low. Both tones must be whole multiples of the spacing."""
    low = measure._number(low, "low tone frequency")
    high = measure._number(high, "high tone frequency")
    if not 0 < low < high:
        raise ValueError("tone frequencies must be positive and in order low, high")
    spacing = high - low
    multiple = low / spacing
    if abs(multiple - round(multiple)) > 1e-6:
        raise ValueError("the low tone is not a whole multiple of the tones' spacing")
    multiple = int(round(multiple))
    if multiple < 2:
        raise ValueError("the lower product 2 low - high does not lie above zero")
    harmonics = [multiple, multiple + 1, multiple - 1, multiple + 2]
    if points_per_period is None:
        points_per_period = 64 * (multiple + 2)
    return measure.tone_amplitudes(time, values, spacing, harmonics, settle, points_per_period)


def intermodulation_db(time, values, low, high, settle=None, points_per_period=None):
    """Third-order intermodulation in dBc: the higher of the products at 2 low - high and
    2 high - low against the weaker of the two tones."""
    tone_low, tone_high, product_low, product_high = two_tone_amplitudes(
        time, values, low, high, settle, points_per_period)
    weaker = min(tone_low, tone_high)
    if weaker <= 0:
        raise ValueError("a tone is missing from the record")
    return float(20 * np.log10(max(product_low, product_high) / weaker))


def settled(time, values, frequency, settle):
    """Relative change of the fundamental between the two halves of the window after settle."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    periods = int(np.floor((time[-1] - settle) * frequency * (1 + 1e-9)))
    if periods < 2:
        raise ValueError("the record holds fewer than two whole periods after settling")
    half = periods // 2
    middle = time[-1] - half / frequency
    end = int(np.searchsorted(time, middle)) + 1
    first = measure.tone_amplitudes(time[:end], values[:end], frequency, [1],
                                    middle - half / frequency)[0]
    second = measure.tone_amplitudes(time, values, frequency, [1], middle)[0]
    return float(abs(second / first - 1))


# RUNS

def run_response(deck_text, folder, name):
    ngspice.run(deck_text, folder, extra_models=[MODEL])
    frequency, (values,) = spicedata.read_wrdata(folder / f"{name}.txt", 1, complex_values=True)
    return frequency, values


def run_transient(deck_text, folder, name):
    ngspice.run(deck_text, folder, extra_models=[MODEL])
    time, (values,) = spicedata.read_wrdata(folder / f"{name}.txt", 1)
    return time, values


def stamp(command):
    return {"command": command,
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def sweep_record(corner, command):
    parameters = read_parameters(parameters_path(corner))
    folder = RECORDS / f"sweep.{corner}"
    rows = []
    for code in range(CODES):
        frequency, values = run_response(sweep_deck(parameters, code), folder,
                                         f"model_sweep_{code:02d}")
        rows.append(sweep_figures(frequency, values))
    edges = [row["edge"] for row in rows]
    record = stamp(command)
    record.update({"corner": corner, "lock_code": model_parameters.lock_code(parameters),
                   "edge": edges, "ripple_db": [row["ripple_db"] for row in rows],
                   "stopband_db": [row["stopband_db"] for row in rows]})
    record.update(code_steps(edges))
    record.update(bench_figures(RECORDS / f"model.{corner}" / "spec" / "model" / corner
                                / "command.log"))
    lock = record["lock_code"]
    if record["model_code"] != lock:
        raise RecordError(f"the bench locked to code {record['model_code']:g}, the parameters "
                          f"give {lock}")
    if abs(edges[lock] / (1e6 * record["edge_model_mhz"]) - 1) > SAME_EDGE:
        raise RecordError(f"the sweep gives {edges[lock] / 1e6:.4f} MHz at code {lock}, the "
                          f"bench {record['edge_model_mhz']:.4f} MHz")
    return record


def thd_record(corner, command):
    parameters = read_parameters(parameters_path(corner))
    code = model_parameters.lock_code(parameters)
    folder = RECORDS / f"thd.{corner}"
    points = sorted({(THD_FREQUENCY, amplitude) for amplitude in THD_AMPLITUDES_MVPP}
                    | {(frequency, THD_AMPLITUDE_MVPP) for frequency in THD_FREQUENCIES})
    rows = []
    for frequency, amplitude in points:
        title = f"model_thd_{frequency / 1e6:g}mhz_{amplitude}mvpp".replace(".", "p")
        time, values = run_transient(tone_deck(parameters, code, title, frequency, amplitude),
                                     folder, title)
        change = settled(time, values, frequency, SETTLE)
        if change > SETTLED:
            raise RecordError(f"{title}: the fundamental still moves by {100 * change:.3f} "
                              "percent after settling")
        first, *harmonics = measure.tone_amplitudes(time, values, frequency, range(1, 6), SETTLE)
        rows.append({"frequency": frequency, "amplitude_mvpp": amplitude,
                     "thd_db": measure.thd_db(time, values, frequency, SETTLE),
                     "output_mvpp": 2000 * first,
                     "hd3_db": float(20 * np.log10(harmonics[1] / first)),
                     "change": change})
    record = stamp(command)
    record.update({"corner": corner, "lock_code": code, "rows": rows})
    return record


def im3_record(corner, command):
    parameters = read_parameters(parameters_path(corner))
    code = model_parameters.lock_code(parameters)
    folder = RECORDS / f"im3.{corner}"
    low, high = TONES
    title = "model_two_tone"
    time, values = run_transient(two_tone_deck(parameters, code, title, low, high, TONE_MVPP),
                                 folder, title)
    tone_low, tone_high, product_low, product_high = two_tone_amplitudes(
        time, values, low, high, SETTLE)
    record = stamp(command)
    record.update({"corner": corner, "lock_code": code, "low": low, "high": high,
                   "tone_mvpp": TONE_MVPP, "tone_low_mvpp": 2000 * tone_low,
                   "tone_high_mvpp": 2000 * tone_high,
                   "product_low_db": float(20 * np.log10(product_low / min(tone_low, tone_high))),
                   "product_high_db": float(20 * np.log10(product_high
                                                          / min(tone_low, tone_high))),
                   "im3_db": intermodulation_db(time, values, low, high, SETTLE)})
    return record


def write_record(record, target):
    target = pathlib.Path(target)
    part = target.with_suffix(".part")
    part.write_text(json.dumps(record, indent=1) + "\n")
    part.rename(target)


def read_record(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON: {error}") from error


# TABLES

def band_codes(edges):
    """Codes whose edge lies in EDGE_BAND."""
    edges = np.asarray(edges, dtype=float)
    return np.nonzero((edges >= EDGE_BAND[0]) & (edges <= EDGE_BAND[1]))[0]


def range_table(sweeps):
    lines = ["| Corner | Code 0 (MHz) | Code 63 (MHz) | Covers 20 MHz | Codes in 19.2 to 20.8 MHz "
             "| First step (%) | Largest step (%) | Smallest step (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, sweep in sweeps.items():
        edges = np.array(sweep["edge"])
        inside = band_codes(edges)
        band = f"{inside[0]} to {inside[-1]}" if inside.size else "**none**"
        covers = "yes" if edges[0] <= TARGET_EDGE <= edges[-1] else "**no**"
        lines.append(
            f"| {corner} | {edges[0] / 1e6:.2f} ({edges[0] / TARGET_EDGE:.3f}) "
            f"| {edges[-1] / 1e6:.2f} ({edges[-1] / TARGET_EDGE:.3f}) | {covers} | {band} "
            f"| {sweep['first_pct']:.2f} | {sweep['largest_pct']:.2f} "
            f"(code {sweep['largest_from']} to {sweep['largest_from'] + 1}) "
            f"| {sweep['smallest_pct']:.2f} |")
    return lines


def lock_table(sweeps):
    lines = ["| Corner | Lock code | Edge (MHz) | Bench's model edge (MHz) "
             "| Bench's transistor edge (MHz) | Ripple (dB) | Stopband (dB) "
             "| Worst ripple, codes in band (dB) | Worst stopband, codes in band (dB) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, sweep in sweeps.items():
        lock = sweep["lock_code"]
        inside = band_codes(sweep["edge"])
        if inside.size:
            ripple = f"{max(sweep['ripple_db'][code] for code in inside):.2f}"
            stopband = f"{min(sweep['stopband_db'][code] for code in inside):.1f}"
        else:
            ripple = stopband = "no code"
        lines.append(
            f"| {corner} | {lock} | {sweep['edge'][lock] / 1e6:.3f} "
            f"| {sweep['edge_model_mhz']:.3f} | {sweep['edge_transistor_mhz']:.3f} "
            f"| {sweep['ripple_db'][lock]:.2f} | {sweep['stopband_db'][lock]:.1f} "
            f"| {ripple} | {stopband} |")
    return lines


def code_table(sweeps):
    corners = list(sweeps)
    lines = ["| Code | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for code in range(CODES):
        cells = []
        for corner in corners:
            sweep = sweeps[corner]
            cell = (f"{sweep['edge'][code] / 1e6:.2f}, {sweep['ripple_db'][code]:.2f}, "
                    f"{sweep['stopband_db'][code]:.1f}")
            cells.append(f"**{cell}**" if code == sweep["lock_code"] else cell)
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return lines


def thd_table(records, key, fixed, axis, label):
    rows = {corner: {row[axis]: row for row in record["rows"] if row[key] == fixed}
            for corner, record in records.items()}
    values = sorted(next(iter(rows.values())))
    lines = ["| Corner | Lock code | " + " | ".join(label(value) for value in values) + " |",
             "|---" * (len(values) + 2) + "|"]
    for corner, record in records.items():
        cells = [f"{rows[corner][value]['thd_db']:.1f}" for value in values]
        lines.append(f"| {corner} | {record['lock_code']} | " + " | ".join(cells) + " |")
    return lines


def gain_table(records):
    lines = ["| Corner | Output at 100 mVpp, 2 MHz (mVpp) | HD3 at 100 mVpp, 2 MHz (dBc) "
             "| Output at 800 mVpp, 2 MHz (mVpp) | Largest settling change (ppm) |",
             "|---|---|---|---|---|"]
    for corner, record in records.items():
        rows = {(row["frequency"], row["amplitude_mvpp"]): row for row in record["rows"]}
        nominal = rows[(THD_FREQUENCY, THD_AMPLITUDE_MVPP)]
        largest = rows[(THD_FREQUENCY, max(THD_AMPLITUDES_MVPP))]
        change = max(row["change"] for row in record["rows"])
        lines.append(f"| {corner} | {nominal['output_mvpp']:.1f} | {nominal['hd3_db']:.1f} "
                     f"| {largest['output_mvpp']:.1f} | {1e6 * change:.2f} |")
    return lines


def im3_table(records):
    lines = ["| Corner | Lock code | Tone at 9 MHz (mVpp) | Tone at 10 MHz (mVpp) "
             "| Product at 8 MHz (dBc) | Product at 11 MHz (dBc) | IM3 (dBc) |",
             "|---|---|---|---|---|---|---|"]
    for corner, record in records.items():
        lines.append(f"| {corner} | {record['lock_code']} | {record['tone_low_mvpp']:.1f} "
                     f"| {record['tone_high_mvpp']:.1f} | {record['product_low_db']:.1f} "
                     f"| {record['product_high_db']:.1f} | {record['im3_db']:.1f} |")
    return lines


def dates(records):
    return ", ".join(sorted({record["date"] for record in records}))


# PLOTS

def sweep_plot(sweeps, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.8))
    axes.axhspan(EDGE_BAND[0] / 1e6, EDGE_BAND[1] / 1e6, color="0.88", label="19.2 to 20.8 MHz")
    for corner, sweep in sweeps.items():
        edges = np.array(sweep["edge"]) / 1e6
        line, = axes.plot(range(CODES), edges, label=corner, linewidth=1.2)
        axes.plot(sweep["lock_code"], edges[sweep["lock_code"]], "o", color=line.get_color())
    axes.set_xlabel("code")
    axes.set_ylabel("passband edge (MHz)")
    axes.set_xlim(0, CODES - 1)
    axes.set_title("Model edge against code, dots at the lock code")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.text(0.01, 0.01, "Verilog-A model, parameters from the schematic at each corner",
                fontsize=6)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def thd_plot(records, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.8))
    for corner, record in records.items():
        rows = sorted((row["amplitude_mvpp"], row["thd_db"]) for row in record["rows"]
                      if row["frequency"] == THD_FREQUENCY)
        axes.semilogx([row[0] for row in rows], [row[1] for row in rows], "o-", label=corner,
                      linewidth=1.2, markersize=3)
    axes.plot(THD_AMPLITUDE_MVPP, SPEC_THD_DBC, "kv", label="row, -35 dBc at 100 mVpp")
    axes.set_xticks(THD_AMPLITUDES_MVPP, [str(value) for value in THD_AMPLITUDES_MVPP])
    axes.minorticks_off()
    axes.set_xlabel("input (mVpp differential)")
    axes.set_ylabel("THD, harmonics 2 to 5 (dBc)")
    axes.set_title("Model THD at 2 MHz, lock code")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, "Verilog-A model, parameters from the schematic at each corner",
                fontsize=6)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def report(command):
    sweeps = {corner: read_record(RECORDS / f"sweep.{corner}.json") for corner in CORNERS}
    thds = {corner: read_record(RECORDS / f"thd.{corner}.json") for corner in CORNERS}
    im3s = {corner: read_record(RECORDS / f"im3.{corner}.json") for corner in CORNERS}
    runs = list(sweeps.values()) + list(thds.values()) + list(im3s.values())
    lines = [f"Made by `{command}`. Runs dated {dates(runs)}.", "", "Code sweep", ""]
    lines += range_table(sweeps)
    lines += ["", "Code sweep at the lock code and over the codes in band", ""]
    lines += lock_table(sweeps)
    lines += ["", "Edge (MHz), ripple (dB) and stopband (dB) per code, lock code in bold", ""]
    lines += code_table(sweeps)
    lines += ["", "THD (dBc) at 2 MHz against amplitude", ""]
    lines += thd_table(thds, "frequency", THD_FREQUENCY, "amplitude_mvpp",
                       lambda value: f"{value} mVpp")
    lines += ["", "THD (dBc) at 100 mVpp against frequency", ""]
    lines += thd_table(thds, "amplitude_mvpp", THD_AMPLITUDE_MVPP, "frequency",
                       lambda value: f"{value / 1e6:g} MHz")
    lines += ["", "Gain and settling of the THD runs", ""]
    lines += gain_table(thds)
    lines += ["", "Two tones at 9 and 10 MHz, 50 mVpp each", ""]
    lines += im3_table(im3s)
    (RECORDS / "tables.md").write_text("\n".join(lines) + "\n")
    PLOTS.mkdir(parents=True, exist_ok=True)
    sweep_plot(sweeps, PLOTS / "model_code_sweep.png")
    thd_plot(thds, PLOTS / "model_thd.png")
    print("\n".join(lines))


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m krel.model_records")
    parser.add_argument("record", choices=["sweep", "thd", "im3", "report"])
    parser.add_argument("corner", nargs="?", choices=CORNERS)
    options = parser.parse_args(arguments)
    command = "python3 -m krel.model_records " + " ".join(
        value for value in [options.record, options.corner] if value)
    if options.record == "report":
        report(command)
        return
    if options.corner is None:
        parser.error(f"{options.record} needs a corner")
    make = {"sweep": sweep_record, "thd": thd_record, "im3": im3_record}[options.record]
    record = make(options.corner, command)
    RECORDS.mkdir(parents=True, exist_ok=True)
    write_record(record, RECORDS / f"{options.record}.{options.corner}.json")
    print(f"{options.record} {options.corner}: written")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ngspice.SimulationError, ValueError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
