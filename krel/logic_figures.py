import re

# Lines that the logic benches print, each a name and whole numbers
BENCH_LINES = {"failures": 1, "cases": 1, "violations": 1, "lock_cycles": 2}
RESET_LINES = {"reset_unknowns": 1, "scenarios": 1}
NUMBER = re.compile(r"\d+")


def counts(text, lines, source):
    """The counts of each expected line 'NAME N ...' in a simulation's output.

    A missing, repeated or garbled line fails, and so does a time-out."""
    if "TIMEOUT" in text:
        raise ValueError(f"{source} timed out")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in lines:
            continue
        name = words[0]
        values = words[1:]
        if len(values) != lines[name] or not all(NUMBER.fullmatch(value) for value in values):
            raise ValueError(f"{source}: garbled line '{line.strip()}'")
        if name in found:
            raise ValueError(f"{source}: {name} printed twice")
        found[name] = [int(value) for value in values]
    missing = [name for name in lines if name not in found]
    if missing:
        raise ValueError(f"{source}: no {', '.join(missing)} line")
    return found


def bench_figures(text, source="logic bench"):
    """Failures, cases and the least and most lock cycles of the self-checking bench."""
    found = counts(text, BENCH_LINES, source)
    if found["cases"][0] == 0:
        raise ValueError(f"{source} ran no case")
    least, most = found["lock_cycles"]
    if least > most:
        raise ValueError(f"{source}: lock cycles {least} above {most}")
    return {
        "failures": found["failures"][0],
        "cases": found["cases"][0],
        "violations": found["violations"][0],
        "lock_cycles_least": least,
        "lock_cycles_most": most,
    }


def reset_figures(text, source="reset test"):
    """Unknown output bits after reset, and the number of scenarios."""
    found = counts(text, RESET_LINES, source)
    if found["scenarios"][0] == 0:
        raise ValueError(f"{source} ran no scenario")
    return {"reset_unknowns": found["reset_unknowns"][0], "scenarios": found["scenarios"][0]}
