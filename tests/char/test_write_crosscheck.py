import unittest
from pathlib import Path

import cam_bit_write as bench
import ngspice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "char" / "bit_write_waves.sp"
SCHEMATIC = ROOT / "cells" / "cam_bit" / "cam_bit.spice"
FOLDER = ROOT / "build" / "char" / "crosscheck" / "write"
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
PROBES = ["v(wl)", "v(xbit.x0)", "v(xbit.x1)"]
STOP = 4e-9
TOLERANCE = 0.02


def crossings(times, values, level, rising):
    """Times at which the waveform passes level in the given direction, found by linear interpolation."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def first_after(times, start):
    later = [time for time in times if time > start]
    if not later:
        raise ValueError(f"no crossing after {start * 1e9:.3f} ns")
    return later[0]


def write_delays(folder):
    """Delays in s from WL crossing VDD/2 to each stored node crossing it, on the write of a 1 and of a 0."""
    deck = DECK.read_text().replace("KIT", str(ngspice.kit_root())).replace("BIT", str(SCHEMATIC))
    ngspice.parse(ngspice.run(folder, "bit_write_waves", deck)[0], [])
    waves = ngspice.read_columns(folder / "waves.txt", PROBES, STOP)
    middle = TT["vdd"] / 2
    times = waves["time"]
    word_line = crossings(times, waves["v(wl)"], middle, True)
    if len(word_line) != 2:
        raise ValueError(f"WL rises {len(word_line)} times, not twice")
    write1, write0 = word_line

    def delay(node, start, rising):
        return first_after(crossings(times, waves[f"v(xbit.{node})"], middle, rising), start) - start

    return {"write1_x0": delay("x0", write1, True), "write1_x1": delay("x1", write1, False),
            "write0_x0": delay("x0", write0, False), "write0_x1": delay("x1", write0, True)}


class WriteTime(unittest.TestCase):
    """The write time of the write bench against crossings found in saved waveforms."""

    def test_write_time_agrees_and_a_doubled_figure_or_another_edge_would_not(self):
        folder = ngspice.prepare(FOLDER)
        delays = write_delays(folder / "waves")
        figure = bench.measure(TT, SCHEMATIC, folder / "bench")["write_delay"]
        ours = delays["write1_x0"]
        print(f"\ncam_bit write time, X0 rising on the write of a 1 at tt: bench {figure * 1e12:.2f} ps, waveforms {ours * 1e12:.2f} ps")
        print(f"cam_bit X1 falling on the write of a 1 at tt: waveforms {delays['write1_x1'] * 1e12:.2f} ps")
        print(f"cam_bit X0 falling on the write of a 0 at tt: waveforms {delays['write0_x0'] * 1e12:.2f} ps")
        print(f"cam_bit X1 rising on the write of a 0 at tt: waveforms {delays['write0_x1'] * 1e12:.2f} ps")
        self.assertLess(abs(figure / ours - 1), TOLERANCE, f"bench {figure * 1e12:.2f} ps, waveforms {ours * 1e12:.2f} ps")

        # Doubled figure and other edges
        self.assertGreater(abs(2 * figure / ours - 1), TOLERANCE, "a doubled write time would pass")
        for edge in ("write1_x1", "write0_x0", "write0_x1"):
            with self.subTest(edge=edge):
                self.assertGreater(abs(figure / delays[edge] - 1), TOLERANCE,
                                   f"{edge} at {delays[edge] * 1e12:.2f} ps would pass for the write of a 1 at X0")


if __name__ == "__main__":
    unittest.main()
