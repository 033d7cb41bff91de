#!/usr/bin/env python3
"""Result shift of the supply_step bench: each stepped conversion against the unstepped twin."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from convert_metrics import LSB, locked_starts, measure, read_codes  # noqa: E402
from injection import read_waveform  # noqa: E402

CONVERSIONS = ("unstepped twin", "+20 mV step", "-20 mV step")


def shifts(kept):
    """Code differences of the stepped conversions from the twin, the first, in seconds."""
    if len(kept) != len(CONVERSIONS):
        raise ValueError(f"{len(kept)} conversions, expected {len(CONVERSIONS)}")
    (twin_interval, twin_code), *stepped = kept
    result = []
    for interval, code in stepped:
        if interval != twin_interval:
            raise ValueError(f"interval {interval} has no unstepped twin")
        result.append((code - twin_code) * LSB)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows, intervals = read_codes(os.path.join(folder, "codes.txt"))
    names = ("v(start)", "v(xdut.fb)", "v(xdut.ri)")
    starts = locked_starts(read_waveform(os.path.join(folder, "supply_wave.txt"), names), vdd, *names)
    kept, notes = measure(rows, intervals, starts, 0.0)
    for note in notes:
        print(f"note: {note}")
    if len(kept) != len(CONVERSIONS):
        print(f"note: shift_ps not printed: {len(kept)} of {len(CONVERSIONS)} conversions gave a code from a locked start")
        return
    values = shifts(kept)
    for name, value in zip(CONVERSIONS[1:], values):
        print(f"note: {name}: shift {value * 1e12:.1f} ps")
    print(f"shift_ps = {max(abs(value) for value in values) * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, IndexError, KeyError) as error:
        print(f"supply_metrics: {error}", file=sys.stderr)
        sys.exit(1)
