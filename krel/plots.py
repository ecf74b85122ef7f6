import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from krel import main_figures, measure, spicedata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
PLOTS = ROOT / "doc" / "plots"


def response_plot(folder, target):
    frequency, values = spicedata.read_wrdata(folder / "response_locked.txt", 1,
                                              complex_values=True)
    gain = measure.gain_db(values[0])
    edge = measure.passband_edge(frequency, values[0])
    figure, (whole, passband) = plt.subplots(1, 2, figsize=(9, 3.6))
    whole.semilogx(frequency / 1e6, gain)
    whole.set_ylim(-80, 5)
    whole.axvspan(40, 200, color="0.9")
    whole.set_xlabel("frequency (MHz)")
    whole.set_ylabel("gain (dB)")
    whole.set_title("Response at the locked code")
    passband.plot(frequency / 1e6, gain)
    passband.set_xlim(0, 25)
    passband.set_ylim(-4, 1)
    passband.axvline(edge / 1e6, color="0.5", linestyle="--")
    passband.set_xlabel("frequency (MHz)")
    passband.set_title(f"Passband, edge {edge / 1e6:.2f} MHz")
    for axes in (whole, passband):
        axes.grid(True, which="both", alpha=0.3)
    figure.text(0.01, 0.01, "schematic, tt, calibrate bench", fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def lock_plot(folder, target):
    time, columns = spicedata.read_wrdata(folder / "main.txt", len(main_figures.COLUMNS))
    data = dict(zip(main_figures.COLUMNS, columns))
    output, locked = data["output"], data["locked"]
    bits = [data[f"code{bit}"] for bit in range(6)]
    vdd = float(np.max(locked))
    code = sum((bit > vdd / 2).astype(int) << position for position, bit in enumerate(bits))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(9, 4.4), sharex=True)
    top.step(time * 1e6, code, where="post")
    top.plot(time * 1e6, 40 * locked / vdd, color="0.6")
    top.set_ylabel("code, locked")
    top.set_title("Power-up calibration, request, tones")
    bottom.plot(time * 1e6, output * 1e3, linewidth=0.6)
    bottom.set_ylabel("output (mV)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, "schematic, tt, main bench", fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    calibrate = RUNS / "krel.sim.calibrate" / "spec" / "calibrate" / "tt"
    main_run = RUNS / "krel.sim.main" / "spec" / "main" / "tt"
    response_plot(calibrate, PLOTS / "response_tt.png")
    lock_plot(main_run, PLOTS / "main_tt.png")
    print(f"Wrote plots in {PLOTS}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
