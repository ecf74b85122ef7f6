import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from krel import measure, ngspice  # noqa: E402
from krel.held_response import environment, trim_sweep  # noqa: E402
from calibrate import calibrate  # noqa: E402

RIPPLE_LIMIT = 1.5        # dB
EDGE_LIMITS = (19.2e6, 20.8e6)
TRIMS = range(32)


# TRIMS THAT MEET THE EDGE AND THE RIPPLE
def main():
    env = environment("trims")
    code, trim, cycles, out_of_range = calibrate(env)
    print(f"locked_code = {code}")
    print(f"locked_trim = {trim}")
    print(f"out_of_range = {out_of_range}")

    sweep = trim_sweep(env, code, TRIMS, "trims")
    meeting = {}
    for level, held in sweep.items():
        frequency, values = held["frequency"], held["response"]
        ripple = measure.ripple_db(frequency, values)
        edge = measure.passband_edge(frequency, values)
        print(f"trim{level}_ripple_db = {ripple:.4f}")
        print(f"trim{level}_edge_mhz = {edge / 1e6:.4f}")
        if ripple <= RIPPLE_LIMIT and EDGE_LIMITS[0] <= edge <= EDGE_LIMITS[1]:
            meeting[level] = ripple

    # A drooping response ripples little up to its low edge, so the best trim is the
    # flattest of those that meet both rows.
    print(f"trims_meeting = {len(meeting)}")
    if meeting:
        best = min(meeting, key=meeting.get)
        print(f"best_trim = {best}")
        print(f"best_ripple_db = {meeting[best]:.4f}")
        print(f"lowest_trim = {min(meeting)}")
        print(f"highest_trim = {max(meeting)}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"trims: {error}", file=sys.stderr)
        sys.exit(1)
