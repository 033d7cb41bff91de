"""Piecewise-linear test waveforms of a loop with known injection errors."""
import bisect

T_REF = 50e-9
VDD = 1.8
RISE = 50e-12


class Signal:
    """A logic signal as breakpoints, with 50 ps edges between 0 and VDD."""

    def __init__(self, high=False, level=None):
        self.points = [(0.0, level if level is not None else VDD if high else 0.0)]

    def edge(self, when, high):
        self.step(when, VDD if high else 0.0)

    def step(self, when, level):
        """A 50 ps ramp to level, centred on when."""
        if when - RISE / 2 <= self.points[-1][0]:
            raise ValueError("edges must come in order")
        self.points += [(when - RISE / 2, self.points[-1][1]), (when + RISE / 2, level)]

    def pulse(self, when, width):
        self.edge(when, True)
        self.edge(when + width, False)

    def times(self):
        return [time for time, _ in self.points]

    def at(self, time, times=None):
        index = bisect.bisect_right(times or self.times(), time)
        if index == 0:
            return self.points[0][1]
        if index == len(self.points):
            return self.points[-1][1]
        (t0, v0), (t1, v1) = self.points[index - 1], self.points[index]
        return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def columns(signals, stop):
    """wrdata-like columns of all signals on the union of their breakpoints."""
    times = sorted({0.0, stop, *(time for signal in signals.values() for time in signal.times() if 0 <= time <= stop)})
    result = {"time": times}
    for name, signal in signals.items():
        own = signal.times()
        result[name] = [signal.at(time, own) for time in times]
    return result


def add_start(fb, ri, injections, errors):
    """ri pulses at the injections, and 16 fb edges a cycle, the 16th at the next injection plus its error."""
    if len(errors) != len(injections) - 1:
        raise ValueError("one error for each injection after the first")
    edges = []
    for (previous, current), error in zip(zip(injections, injections[1:]), errors):
        end = current + error
        edges += [previous + (end - previous) * n / 16 for n in range(1, 17)]
    events = sorted([(time, "ri") for time in injections] + [(time, "fb") for time in edges])
    for time, name in events:
        (ri if name == "ri" else fb).pulse(time, 0.6e-9)


def loop_columns(starts, stop):
    """starts: (enable, disable or None, first injection, errors); injections one reference cycle apart."""
    enable, fb, ri = Signal(), Signal(), Signal()
    for on, off, first, errors in starts:
        enable.edge(on, True)
        injections = [first + n * T_REF for n in range(len(errors) + 1)]
        add_start(fb, ri, injections, errors)
        if off is not None:
            enable.edge(off, False)
    return columns({"v(fb)": fb, "v(ri)": ri, "v(enable)": enable}, stop)


def write_wrdata(path, data):
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
