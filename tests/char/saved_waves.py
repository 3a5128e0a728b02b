import bisect
import re
from pathlib import Path

import ngspice

FILE = "waves.txt"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class Waves:
    """Saved waveforms by probe, each a list on the time axis, read by straight lines between points."""

    def __init__(self, columns):
        self.time = columns["time"]
        self.columns = columns

    def __getitem__(self, probe):
        return self.columns[probe]

    def at(self, values, time):
        if not self.time[0] <= time <= self.time[-1]:
            raise ValueError(f"{time * 1e9:.4f} ns lies outside the saved run")
        upper = max(1, bisect.bisect_left(self.time, time))
        t0, t1 = self.time[upper - 1], self.time[upper]
        return values[upper - 1] + (time - t0) / (t1 - t0) * (values[upper] - values[upper - 1])

    def crossings(self, values, level, rising, start=0.0, stop=float("inf")):
        """Times in (start, stop] at which values pass level in the given direction."""
        found = []
        first = max(1, bisect.bisect_left(self.time, start))
        for index in range(first, len(self.time)):
            if self.time[index - 1] > stop:
                break
            before, after = values[index - 1], values[index]
            if (before < level <= after) if rising else (before > level >= after):
                t0, t1 = self.time[index - 1], self.time[index]
                time = t0 + (level - before) / (after - before) * (t1 - t0)
                if start < time <= stop:
                    found.append(time)
        return found

    def first(self, values, level, rising, start=0.0, stop=float("inf")):
        """The first crossing in (start, stop], or None."""
        found = self.crossings(values, level, rising, start, stop)
        return found[0] if found else None

    def span(self, values, start, stop):
        """Every value from start to stop, the two ends read between points."""
        inside = range(bisect.bisect_right(self.time, start), bisect.bisect_left(self.time, stop))
        return [self.at(values, start), *(values[index] for index in inside), self.at(values, stop)]


def seconds_of(word):
    found = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)s?", word.lower())
    if not found:
        raise ValueError(f"{word} is not a time")
    return float(found[1]) * SCALES[found[2]]


def with_waves(deck, probes):
    """The deck with the probes written to FILE after its one tran line, and the stop time of that line in s."""
    lines = deck.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(found) != 1:
        raise ValueError(f"the deck holds {len(found)} tran lines, not one")
    index = found[0]
    stop = seconds_of(lines[index].split()[2])
    lines[index:index + 1] = ["set wr_singlescale", "set wr_vecnames", lines[index], f"wrdata {FILE} {' '.join(probes)}"]
    return "\n".join(lines) + "\n", stop


def run(folder, name, deck, probes):
    """Runs the deck with its waveforms saved. Returns (its output, the Waves, the CPU seconds)."""
    folder = ngspice.prepare(folder)
    (folder / FILE).unlink(missing_ok=True)
    text, stop = with_waves(deck, probes)
    output, seconds = ngspice.run(folder, name, text)
    return output, Waves(ngspice.read_columns(Path(folder) / FILE, probes, stop)), seconds
