import numpy as np

from monitor_adc.decisions import RAW_VECTORS

SUPPLY = 1.2
MICRO = 1e-6

# the common mode at the latch inputs
TOP = 1.0


def write_record(path, streams, codes, reset_cycles=12, drop=None, garble=None):
    """A record as the convert deck writes it: one sample a cycle, in phi2."""
    rows = []

    def add(reset, ready, decision, code):
        rows.append([reset, ready, decision, *[(code >> bit) & 1 for bit in range(12)]])

    held = 0
    for stream, code in zip(streams, codes):
        for _ in range(reset_cycles):
            add(1, 0, 0, held)
        for decision in stream:
            add(0, 0, decision, held)
        held = code
        add(1, 1, 0, held)
        reset_cycles = 1
    for _ in range(3):
        add(1, 0, 0, held)

    volts = np.array(rows, dtype=float) * SUPPLY
    if drop:
        volts = np.delete(volts, drop, axis=1)
    names = ["int_reset", "ready", "d"] + [f"code{bit}" for bit in range(12)]
    if drop:
        names = [name for index, name in enumerate(names) if index != drop]
    times = np.arange(len(volts)) * 1e-6
    lines = [" ".join(["time", *(f"v(xadc.{name})" if name in ("d", "int_reset") else f"v({name})" for name in names)])]
    lines += [" ".join(f"{value:.6e}" for value in [time, *row]) for time, row in zip(times, volts)]
    if garble:
        lines[garble] = "1.0e-06 0.0 nan-ish"
    path.write_text("\n".join(lines) + "\n")
    return path


class Waveforms:
    """Corner points of every vector of the decisions raw file, built one strobe a microsecond.

    Strobe k rises from 0.2 to 0.21 us into cycle k and falls from 0.3 to 0.31 us. The latch resolves
    by 0.215 us and resets as the strobe falls, and d and db take their new levels by 0.23 us.
    """

    def __init__(self, cycles, supply=SUPPLY, current=-50e-6):
        self.supply = supply
        self.end = cycles * MICRO
        self.points = {name: [(0.0, 0.0)] for name in RAW_VECTORS}
        for name in ("v(xadc.xcmp.top_p)", "v(xadc.xcmp.top_n)"):
            self.points[name] = [(0.0, TOP)]
        for name in ("v(xadc.xcmp.latch_p)", "v(xadc.xcmp.latch_n)", "v(xadc.db)", "v(xadc.int_reset)"):
            self.points[name] = [(0.0, supply)]
        self.points["i(vdda)"] = [(0.0, current)]

    def step(self, name, start, level, rise=0.01 * MICRO):
        """Hold the vector's last level until start, then move to level within rise."""
        last = self.points[name][-1][1]
        self.points[name] += [(start, last), (start + rise, level)]

    def strobe(self, cycle, input_volts, latch_n_low, d=None, db=None, flip_at=None):
        start = cycle * MICRO
        self.step("v(xadc.xcmp.top_p)", start + 0.05 * MICRO, TOP + input_volts)
        self.step("v(xadc.strobe)", start + 0.2 * MICRO, self.supply)
        self.step("v(xadc.strobe)", start + 0.3 * MICRO, 0.0)

        # latch resolves, may flip later in the strobe, and resets as the strobe falls
        low, high = ("v(xadc.xcmp.latch_n)", "v(xadc.xcmp.latch_p)") if latch_n_low else ("v(xadc.xcmp.latch_p)", "v(xadc.xcmp.latch_n)")
        self.step(low, start + 0.212 * MICRO, 0.0, rise=0.003 * MICRO)
        if flip_at is not None:
            self.step(low, start + flip_at * MICRO, self.supply, rise=0.001 * MICRO)
            self.step(high, start + flip_at * MICRO, 0.0, rise=0.001 * MICRO)
            self.step(high, start + 0.3 * MICRO, self.supply)
        self.step(low, start + 0.3 * MICRO, self.supply)

        decided = bool(latch_n_low) != (flip_at is not None)
        self.step("v(xadc.d)", start + 0.22 * MICRO, self.supply * decided if d is None else d)
        self.step("v(xadc.db)", start + 0.22 * MICRO, self.supply * (not decided) if db is None else db)

    def vectors(self, step=1e-9):
        """{name: values} on a grid of the given step that also holds every corner point."""
        corners = [time for points in self.points.values() for time, _ in points if time <= self.end]
        times = np.unique(np.concatenate([np.arange(0.0, self.end, step), [self.end], corners]))
        values = {"time": times}
        for name, points in self.points.items():
            values[name] = np.interp(times, *np.array(points).T)
        return values

    def pwl(self, name):
        """The vector's corner points as an ngspice pwl source value."""
        points = [(time, value) for time, value in self.points[name] if time <= self.end]
        return "pwl(" + " ".join(f"{time:.6g} {value:.9g}" for time, value in points) + ")"


def three_strobes(current=-50e-6):
    """Three strobes with the second decision wrong, inside a conversion from 0.105 to 2.505 us."""
    waveforms = Waveforms(3, current=current)
    for cycle, (input_volts, latch_n_low) in enumerate([(20e-3, True), (20e-3, False), (-20e-3, False)]):
        waveforms.strobe(cycle, input_volts, latch_n_low)
    waveforms.step("v(xadc.int_reset)", 0.1 * MICRO, 0.0)
    waveforms.step("v(ready)", 2.5 * MICRO, SUPPLY)
    return waveforms


def raw_bytes(vectors, title="* synthetic record", points=None, count=None, flags="real"):
    """vectors ({name: values}, time first) as ngspice's write command puts them in a binary raw file."""
    names = list(vectors)
    columns = np.column_stack([vectors[name] for name in names])
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    header = [
        f"Title: {title}",
        "Date: Thu Dec 24 03:22:16  2026",
        "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names) if count is None else count}",
        f"No. Points: {len(columns) if points is None else points}",
        "Variables:",
        *(f"\t{index}\t{name}\t{kinds[name[0]]}" for index, name in enumerate(names)),
        "Binary:",
    ]
    return ("\n".join(header) + "\n").encode() + columns.astype("<f8").tobytes()


def write_raw(path, vectors, **header):
    path.write_bytes(raw_bytes(vectors, **header))
    return path
