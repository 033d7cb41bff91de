#!/usr/bin/env python3
"""Result shift from the supply_step bench: stepped codes against unstepped ones."""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from convert_metrics import LSB, read_codes  # noqa: E402


def shifts(rows, groups=3):
    """Code differences of each stepped conversion from its unstepped twin, in seconds.

    The rows come as `groups` blocks of equal length: unstepped, +20 mV, -20 mV."""
    if len(rows) % groups or not rows:
        raise ValueError(f"{len(rows)} conversions do not split into {groups} blocks")
    size = len(rows) // groups
    reference = rows[:size]
    result = []
    for block in range(1, groups):
        for (interval, code), (ref_interval, ref_code) in zip(rows[block * size:(block + 1) * size], reference):
            if interval != ref_interval:
                raise ValueError(f"interval {interval} has no unstepped twin")
            result.append((code - ref_code) * LSB)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    rows = read_codes(os.path.join(folder, "codes.txt"))
    if len(rows) != 3:
        raise ValueError(f"{len(rows)} conversions, expected 3")
    values = shifts(rows)
    for value in values:
        print(f"note: shift {value * 1e12:.1f} ps")
    print(f"shift_ps = {max(abs(value) for value in values) * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"supply_metrics: {error}", file=sys.stderr)
        sys.exit(1)
