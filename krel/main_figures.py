import os
import pathlib
import sys

import numpy as np

from krel import measure, spicedata

# Timeline of bench/main.sp
TONE = (6.0e-6, 7.5e-6)
PAIR = (7.5e-6, 8.3e-6)
SETTLE = 0.5e-6
COLUMNS = ["signal", "output", "clk", "rst_n", "cal_req", "locked", "supply_current",
           "code0", "code1", "code2", "code3", "code4", "code5"]


def window(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"no samples between {start} and {stop}")
    return time[keep], values[keep]


def code_at(time, bits, instant, vdd):
    index = int(np.searchsorted(time, instant))
    if index >= time.size:
        raise ValueError("code read after the end of the record")
    return sum(int(bit[index] > vdd / 2) << position for position, bit in enumerate(bits))


def lock_rises(time, locked, vdd):
    above = locked > vdd / 2
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index + 1]


def average(time, values, start, stop):
    time, values = window(time, values, start, stop)
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def figures(data, vdd):
    time = data["time"]
    bits = [data[f"code{bit}"] for bit in range(6)]

    # FIRST AND SECOND LOCK
    rises = lock_rises(time, data["locked"], vdd)
    if rises.size < 2:
        raise ValueError(f"locked rose {rises.size} times, the bench needs a lock and a relock")
    if rises[1] >= TONE[0]:
        raise ValueError("the relock came after the tones started")
    first = code_at(time, bits, rises[0] + 5e-9, vdd)
    second = code_at(time, bits, rises[1] + 5e-9, vdd)
    request_cycles = measure.lock_cycles(time, data["clk"], data["cal_req"], data["locked"], vdd)

    # THD
    tone_time, tone_output = window(time, data["output"], TONE[0], TONE[1])
    thd = measure.thd_db(tone_time, tone_output, 2e6, settle=TONE[0] + SETTLE)

    # ALIAS REJECTION
    pair_time, pair_output = window(time, data["output"], PAIR[0], PAIR[1])
    rejection = measure.alias_rejection_db(pair_time, pair_output, settle=PAIR[0] + 0.4e-6)

    # POWER AFTER LOCK
    power = vdd * average(time, data["supply_current"], rises[1], time[-1])

    return {
        "first_code": first,
        "second_code": second,
        "recal_code_delta": abs(second - first),
        "relock_cycles": request_cycles,
        "thd_dbc": thd,
        "alias_reject_db": rejection,
        "power_mw": power * 1e3,
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, columns = spicedata.read_wrdata(folder / "main.txt", len(COLUMNS))
    data = dict(zip(COLUMNS, columns))
    data["time"] = time
    for name, value in figures(data, vdd).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"main: {error}", file=sys.stderr)
        sys.exit(1)
