import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from krel import main_figures, measure, spicedata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "krel" / "spec"
PLOTS = ROOT / "doc" / "plots"


CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]
CLOCK_PERIOD = 40e-9


def response_plot(runs, target, note):
    """Locked responses of the calibrate bench at the five corners."""
    figure, (whole, passband) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        frequency, (values,) = spicedata.read_wrdata(
            runs / "calibrate" / corner / "response_locked.txt", 1, complex_values=True)
        gain = measure.gain_db(values) - measure.dc_gain_db(frequency, values)
        edge = measure.passband_edge(frequency, values)
        whole.semilogx(frequency / 1e6, gain, linewidth=0.9, label=corner)
        passband.plot(frequency / 1e6, gain, linewidth=0.9, label=f"{corner}, {edge / 1e6:.2f} MHz")
    whole.set_ylim(-80, 5)
    whole.set_xlim(0.1, 1000)
    whole.axvspan(40, 200, color="0.9")
    whole.set_xlabel("frequency (MHz)")
    whole.set_ylabel("gain from DC (dB)")
    whole.set_title("Response at the locked code")
    passband.set_xlim(0, 25)
    passband.set_ylim(-4, 1)
    passband.axvspan(19.2, 20.8, color="0.9")
    passband.set_xlabel("frequency (MHz)")
    passband.set_title("Passband and edge")
    passband.legend(fontsize=7, loc="lower left")
    for axes in (whole, passband):
        axes.grid(True, which="both", alpha=0.3)
    figure.text(0.01, 0.01, note, fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def trajectory_plot(runs, target, note):
    """Trial code against clock cycles from the release of rst_n, at the five corners."""
    figure, axes = plt.subplots(figsize=(9, 3.4))
    for corner in CORNERS:
        time, columns = spicedata.read_wrdata(runs / "calibrate" / corner / "lock.txt", 15)
        reset_n, bits = columns[1], columns[3:9]
        vdd = float(np.max(reset_n))
        release = time[np.argmax(reset_n > vdd / 2)]
        code = sum((bit > vdd / 2).astype(int) << position for position, bit in enumerate(bits))
        axes.step((time - release) / CLOCK_PERIOD, code, where="post", linewidth=0.9,
                  label=f"{corner}, {code[-1]}")
    axes.axvline(64, color="0.5", linestyle="--")
    axes.set_xlim(-2, 66)
    axes.set_ylim(-2, 72)
    axes.set_xlabel("clock cycles from the release of rst_n")
    axes.set_ylabel("code")
    axes.set_title("Power-up calibration")
    axes.legend(fontsize=7, ncol=5, loc="upper right")
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, note, fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def lock_plot(folder, target, note):
    time, columns = spicedata.read_wrdata(folder / "main.txt", len(main_figures.COLUMNS))
    data = dict(zip(main_figures.COLUMNS, columns))
    output, locked = data["v3p"] - data["v3n"], data["locked"]
    bits = [data[f"code{bit}"] for bit in range(6)]
    vdd = float(np.max(locked))
    code = sum((bit > vdd / 2).astype(int) << position for position, bit in enumerate(bits))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(9, 4.4), sharex=True)
    top.step(time * 1e6, code, where="post")
    top.plot(time * 1e6, 40 * locked / vdd, color="0.6")
    top.set_ylabel("code, locked")
    top.set_title("Power-up calibration, tones, request")
    bottom.plot(time * 1e6, output * 1e3, linewidth=0.6)
    bottom.set_ylabel("V3 (mV)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, note, fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main():
    # The runs of one sign-off, by default this tree's, and the words that name it
    runs = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else RUNS
    run_name = sys.argv[2] if len(sys.argv) > 2 else "this tree's sign-off"
    note = f"transistors, middle biquad extracted, {run_name}"
    PLOTS.mkdir(parents=True, exist_ok=True)
    response_plot(runs, PLOTS / "response_corners.png", f"{note}, calibrate bench")
    trajectory_plot(runs, PLOTS / "calibration_trajectory.png", f"{note}, calibrate bench")
    lock_plot(runs / "main" / "tt", PLOTS / "main_tt.png", f"{note}, main bench, tt")
    print(f"Wrote plots in {PLOTS}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
