import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "rules" / "make_tables.py"
sys.path.insert(0, str(SCRIPT.parent))

import make_tables  # noqa: E402


def generate(*options, pdk_root=os.environ.get("PDK_ROOT", "")):
    environment = {**os.environ, "PDK_ROOT": pdk_root}
    return subprocess.run([sys.executable, str(SCRIPT), *options], capture_output=True, text=True, env=environment)


class KitTables(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory() as folder:
            done = generate("--folder", folder)
            cls.status, cls.errors = done.returncode, done.stderr
            cls.rules = (Path(folder) / "sg13g2.rules").read_text().splitlines() if done.returncode == 0 else []
            cls.layers = (Path(folder) / "sg13g2.layers").read_text().splitlines() if done.returncode == 0 else []

    def test_tables_generate(self):
        self.assertEqual(self.status, 0, self.errors)

    def test_first_lines_name_the_generator(self):
        self.assertEqual(self.rules[0], make_tables.RULES_HEADER)
        self.assertEqual(self.layers[0], make_tables.LAYERS_HEADER)

    def test_rules_keep_the_kit_text(self):
        self.assertIn("M1_b 0.18", self.rules)
        self.assertIn("Cnt_a 0.16", self.rules)

    def test_layers_give_gds_numbers(self):
        self.assertIn("Metal1.drawing 8 0", self.layers)
        self.assertIn("Metal1.pin 8 2", self.layers)


class RuleTable(unittest.TestCase):
    def lines(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "rules.json"
            path.write_text(text)
            return make_tables.rule_lines(path)

    def test_text_of_each_value_is_kept(self):
        lines, skipped = self.lines('{"drc_rules": {"M1_b": 0.16000, "LBE_h": "any", "Gat_a": 1}}')
        self.assertEqual(lines[1:], ["M1_b 0.16000", "Gat_a 1"])
        self.assertEqual(skipped, ["LBE_h"])

    def test_duplicate_rule_fails(self):
        with self.assertRaisesRegex(make_tables.TableError, "'M1_b' appears twice"):
            self.lines('{"drc_rules": {"M1_b": 0.18, "M1_b": 0.17}}')

    def test_negative_and_infinite_values_fail(self):
        with self.assertRaisesRegex(make_tables.TableError, "negative or not finite"):
            self.lines('{"drc_rules": {"M1_b": -0.18}}')
        with self.assertRaisesRegex(make_tables.TableError, "non-finite value Infinity"):
            self.lines('{"drc_rules": {"M1_b": Infinity}}')

    def test_garbled_table_fails(self):
        with self.assertRaisesRegex(make_tables.TableError, "not valid JSON"):
            self.lines('{"drc_rules": {"M1_b" 0.18}}')
        with self.assertRaisesRegex(make_tables.TableError, "no 'drc_rules' object"):
            self.lines('{"rules": {}}')
        with self.assertRaisesRegex(make_tables.TableError, "holds no numeric rules"):
            self.lines('{"drc_rules": {"LBE_h": "any"}}')


class LayerTable(unittest.TestCase):
    def lines(self, entries):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "layers.lyp"
            body = "".join(f"<properties><name>{name}</name><source>{source}</source></properties>"
                           for name, source in entries)
            path.write_text(f"<layer-properties>{body}</layer-properties>")
            return make_tables.layer_lines(path)

    def test_layers_and_repeats(self):
        lines = self.lines([("Metal1.drawing", "8/0@1"), ("Metal1.pin", "8/2"), ("Metal1.drawing", "8/0")])
        self.assertEqual(lines[1:], ["Metal1.drawing 8 0", "Metal1.pin 8 2"])

    def test_conflicting_numbers_fail(self):
        with self.assertRaisesRegex(make_tables.TableError, "given as both 8/0 and 8/1"):
            self.lines([("Metal1.drawing", "8/0"), ("Metal1.drawing", "8/1")])

    def test_number_past_the_gds_limit_fails(self):
        self.assertEqual(self.lines([("Metal1.drawing", "65535/0")])[1:], ["Metal1.drawing 65535 0"])
        with self.assertRaisesRegex(make_tables.TableError, "outside 0..65535"):
            self.lines([("Metal1.drawing", "65536/0")])

    def test_garbled_layer_fails(self):
        with self.assertRaisesRegex(make_tables.TableError, "is not LAYER.PURPOSE"):
            self.lines([("Metal1", "8/0")])
        with self.assertRaisesRegex(make_tables.TableError, "expected LAYER/DATATYPE"):
            self.lines([("Metal1.drawing", "8-0")])


class Inputs(unittest.TestCase):
    def test_missing_pdk_root_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = generate("--folder", folder, pdk_root="")
            self.assertEqual(done.returncode, 2)
            self.assertIn("PDK_ROOT is not set", done.stderr)
            self.assertEqual(list(Path(folder).iterdir()), [])

    def test_missing_kit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = generate("--folder", folder, pdk_root=str(Path(folder) / "nokit"))
            self.assertEqual(done.returncode, 2)
            self.assertIn("cannot read the DRC rule table", done.stderr)
            self.assertEqual(list(Path(folder).iterdir()), [])


if __name__ == "__main__":
    unittest.main()
