import contextlib
import io
import tempfile
import unittest
from pathlib import Path

import word_cost

NETLIST = """.subckt cam_word CLK VDD VSS
X0 a b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 a b VDD VDD sg13_lv_pmos w=0.3u l=0.13u
C0 a VSS 1f
.ends cam_word
"""


class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "cam_word.spice").write_text(NETLIST)
        self.write("ph_word: ngspice took 100.0 s of CPU\n", "tran 20p 50n\n")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, log, deck):
        (self.root / "command.log").write_text(log)
        (self.root / "ph_word.sp").write_text(deck)

    def run_main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = word_cost.main(["--run", str(self.root), "--netlist", str(self.root / "cam_word.spice")])
        return status, out.getvalue(), err.getvalue()

    def test_prediction_scales_by_words_and_key_walk(self):
        self.assertAlmostEqual(word_cost.macro_cpu_s(100, 50), 320)
        status, out, _ = self.run_main()
        self.assertEqual(status, 0)
        self.assertIn("ph_word.devices = 2", out)
        self.assertIn("cam_search.predicted_core_min = 5.33", out)

    def test_missing_log_fails(self):
        (self.root / "command.log").unlink()
        status, _, err = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("cannot read", err)

    def test_log_without_cost_fails(self):
        self.write("ph_word: wrong = 0\n", "tran 20p 50n\n")
        status, _, err = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("0 values of CPU seconds", err)

    def test_two_costs_fail(self):
        self.write("ngspice took 1.0 s of CPU\nngspice took 2.0 s of CPU\n", "tran 20p 50n\n")
        self.assertEqual(self.run_main()[0], 1)

    def test_garbled_cost_fails(self):
        self.write("ngspice took 1.2.3 s of CPU\n", "tran 20p 50n\n")
        status, _, err = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("is not a number", err)

    def test_zero_and_negative_costs_fail(self):
        for cost in ("0.0", "-100.0"):
            self.write(f"ph_word: ngspice took {cost} s of CPU\n", "tran 20p 50n\n")
            with self.subTest(cost=cost):
                status, out, err = self.run_main()
                self.assertEqual(status, 1)
                self.assertEqual(out, "")
                self.assertIn(f"CPU seconds {cost} is not positive", err)

    def test_zero_and_negative_simulated_times_fail(self):
        for time in ("0", "-50"):
            self.write("ph_word: ngspice took 100.0 s of CPU\n", f"tran 20p {time}n\n")
            with self.subTest(time=time):
                status, out, err = self.run_main()
                self.assertEqual(status, 1)
                self.assertEqual(out, "")
                self.assertIn(f"simulated time {time} is not positive", err)

    def test_netlist_without_devices_fails(self):
        (self.root / "cam_word.spice").write_text(".subckt cam_word A\n.ends\n")
        status, _, err = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("no MOS device", err)


if __name__ == "__main__":
    unittest.main()
