import pathlib
import re

LOGIC = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "krel_cal.sv"


def logic_table(text):
    """Trim of each locked code and the reset trim, as the logic gives them."""
    table = re.search(r"logic \[39:0\] TRIM_TABLE = \{([^}]*)\}", text)
    if not table:
        raise ValueError("no TRIM_TABLE")
    # entry 7 first, as the concatenation writes it
    entries = [int(entry.split("'d")[1]) for entry in table.group(1).split(",")][::-1]
    if len(entries) != 8:
        raise ValueError(f"TRIM_TABLE has {len(entries)} entries")
    if "trim_for = (locked_code == 6'd0) ? 5'd0 : TRIM_TABLE[5 * locked_code[5:3] +: 5];" not in text:
        raise ValueError("trim_for is not the table read by the code's top three bits")
    reset = re.search(r"trim\s*<= 5'd(\d+);", text)
    if not reset:
        raise ValueError("no reset value of trim")
    return [0 if code == 0 else entries[code >> 3] for code in range(64)], int(reset.group(1))


def trim_for(code):
    """Trim that the logic sets after a lock on code."""
    trims, _ = logic_table(LOGIC.read_text())
    return trims[code]
