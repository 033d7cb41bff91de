#!/usr/bin/env python3
"""Print the convert bench's codes against their intervals."""
import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from convert_metrics import LSB, read_codes  # noqa: E402


def main(folder):
    paths = glob.glob(os.path.join(folder, "**", "codes.txt"), recursive=True)
    if len(paths) != 1:
        print(f"show_codes: expected one codes.txt under {folder}, found {len(paths)}", file=sys.stderr)
        return 1
    rows, _ = read_codes(paths[0])
    print(f"{'interval (ns)':>14} {'code':>7} {'code x LSB (ns)':>16} {'difference (ps)':>16} {'ready (ns)':>11}")
    for interval, code, ready in rows:
        print(f"{interval * 1e9:14.3f} {code:7d} {code * LSB * 1e9:16.4f} {(code * LSB - interval) * 1e12:16.1f} {ready * 1e9:11.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/sim"))
