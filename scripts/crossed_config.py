#!/usr/bin/env python3
"""Write a configuration that runs the sign-off benches at crossed corners."""
import sys
import tomllib

# slow and cold at high supply, fast and hot at low supply, passives against
# transistors, and the two skewed processes
CROSSED = [
    {"name": "ss_cold_high", "process": "ss", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ss_rc_low", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_rc_high", "process": "ff", "vdd": 1.98, "temp": 125, "res": "high", "cap": "high"},
    {"name": "sf", "process": "sf", "vdd": 1.8, "temp": 27},
    {"name": "fs", "process": "fs", "vdd": 1.8, "temp": 27},
]


def value(item):
    if isinstance(item, str):
        return '"' + item.replace('"', '\\"') + '"'
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    return repr(item)


def table(lines, header, entries):
    lines.append(header)
    lines.extend(f"{key} = {value(item)}" for key, item in entries.items())
    lines.append("")


def crossed(source):
    with open(source, "rb") as stream:
        config = tomllib.load(stream)
    lines = ['kind = "models"', 'kit = "sky130"', ""]
    table(lines, "[models]", {"no_liberty": "crossed-corner runs of the block benches, outside the sign-off"})
    table(lines, "[library]", config["library"])
    table(lines, "[spice]", config["spice"])
    for corner in CROSSED:
        table(lines, "[[corner]]", corner)
    for bench in config["bench"]:
        if "deck" in bench:
            table(lines, "[[bench]]", bench)
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: crossed_config.py signoff/CONFIG.toml")
    print(crossed(sys.argv[1]))
