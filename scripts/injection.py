"""Waveform reading, edges and the phase error of each injection, shared by the loop-level benches."""
import math
import statistics

T_REF = 50e-9
LAPS = 16
LAP = T_REF / LAPS
LOCK_BAND = 20e-12
LOCK_COUNT = 10


def read_waveform(path, names=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise ValueError(f"{path}: no wrdata header")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: expected {len(header)} fields, found {len(fields)}")
            for name, field in zip(header, fields):
                value = float(field)
                if not math.isfinite(value):
                    raise ValueError(f"{path}:{number}: {field} is not a finite number")
                columns[name].append(value)
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    time = columns["time"]
    if len(time) < 2:
        raise ValueError(f"{path}: no samples")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ValueError(f"{path}: time runs backwards")
    return columns


def crossings(time, value, level, rising=True):
    """Times where value passes level in the given direction, by linear interpolation.

    A crossing counts only after the signal has been a tenth of the level on the other side since the
    last one, so a slow edge that wobbles about the level gives one edge."""
    sign = 1 if rising else -1
    margin = 0.1 * abs(level)
    found = []
    armed = sign * (value[0] - level) < -margin
    for index in range(1, len(time)):
        before, after = sign * (value[index - 1] - level), sign * (value[index] - level)
        if not armed:
            armed = after < -margin
            continue
        if before < 0 <= after:
            fraction = -before / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return found


def windows(time, enable, level):
    """(start, stop) of each stretch with enable high; the last one ends with the record."""
    starts = crossings(time, enable, level, rising=True)
    stops = crossings(time, enable, level, rising=False)
    if enable[0] > level:
        raise ValueError("enable is high at the start of the record")
    result = []
    for start in starts:
        later = [stop for stop in stops if stop > start]
        result.append((start, later[0] if later else time[-1]))
    return result


def injection_errors(fb_edges, ri_edges, start, stop):
    """[(ri time, fb minus ri)] for the injections of one start, from its second injection on.

    ri rises once an injection. The loop logic counts 16 rising ph0 edges, one a lap, between two
    injections, so the fb edge that ends lap 15 before injection n is the 16 n-th rising fb edge after
    the first injection of the start. Counting edges, rather than taking the fb edge nearest to ri,
    keeps the sign of an error larger than half a lap. The error is None where that edge is missing
    (a line that stalled) or falls more than two laps after ri (a lost count)."""
    injections = [edge for edge in ri_edges if start <= edge < stop]
    if not injections:
        return []
    following = [edge for edge in fb_edges if edge > injections[0]]
    errors = []
    for number, injection in enumerate(injections[1:], start=1):
        index = LAPS * number - 1
        if index >= len(following) or following[index] > injection + 2 * LAP:
            errors.append((injection, None))
        else:
            errors.append((injection, following[index] - injection))
    return errors


def in_band(error):
    return error is not None and abs(error) <= LOCK_BAND


def lock_index(errors):
    """Index of the first injection of the run of in-band injections that lasts to the end of the window,
    if that run holds at least LOCK_COUNT injections, else None.

    A run of ten that the loop later leaves is not a lock, because the loop has not stayed in its band."""
    first = len(errors)
    while first > 0 and in_band(errors[first - 1][1]):
        first -= 1
    if len(errors) - first < LOCK_COUNT:
        return None
    return first


def mean_error(errors, first):
    return statistics.fmean(error for _, error in errors[first:])


def cycle_ratios(errors, low=100e-12, high=2e-9):
    """Ratios of successive errors from injections one reference cycle apart, both between low and high."""
    ratios = []
    for (time, error), (next_time, next_error) in zip(errors, errors[1:]):
        if error is None or next_error is None:
            continue
        if abs(next_time - time - T_REF) > LAP / 2:
            continue
        if low <= abs(error) <= high and low <= abs(next_error) <= high:
            ratios.append(next_error / error)
    return ratios


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")
