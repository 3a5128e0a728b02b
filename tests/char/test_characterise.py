import tempfile
import unittest
from pathlib import Path

import characterise
import functions

CASES = Path(__file__).resolve().parent.parent / "cases" / "char"
CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}


def majority_cell():
    return {"name": "probe", "functions": {"Y": "A&(B|C)"}, "slews_ns": [0.05, 0.2], "loads_pf": [0.002, 0.02],
            "step_ns": 2, "netlist": str(CASES / "probe.spice")}


def synthetic_values(cell, arcs, names, copies, swap_rails=False):
    """Plausible figures for every measure, each output ending on the rail its arc's sense gives."""
    values = {name: 1e-11 for name in names}
    for entry in copies:
        arc = arcs[entry["arc"]]
        first_high = (arc.sense == "positive_unate") != swap_rails
        values[f"m{entry['copy']}_e1_final"] = 1.2 if first_high else 0.0
        values[f"m{entry['copy']}_e2_final"] = 0.0 if first_high else 1.2
    for name in names:
        if name.endswith("_power"):
            values[name] = 5e-11
    return values


class Worst(unittest.TestCase):
    def test_picks_the_greatest_in_both_orders(self):
        self.assertEqual(characterise.worst([3e-11, 1e-11, 2e-11]), 3e-11)
        self.assertEqual(characterise.worst([1e-11, 2e-11, 3e-11]), 3e-11)

    def test_nothing_to_pick_fails(self):
        with self.assertRaises(characterise.CharacterisationError):
            characterise.worst([])


class Tables(unittest.TestCase):
    def setUp(self):
        self.cell = majority_cell()
        self.inputs = ["A", "B", "C"]
        self.arcs = characterise.arcs_of(self.cell, self.inputs)
        deck, self.names, self.copies, self.states = characterise.logic_deck(
            self.cell, CORNER, ["A", "B", "C", "Y", "VDD", "VSS"], self.inputs, ["Y"], self.arcs)
        self.leakage = [(state, 5e-11) for state in self.states]

    def transition_at_first_point(self, per_state):
        values = synthetic_values(self.cell, self.arcs, self.names, self.copies)
        for entry in self.copies:
            if entry["arc"] == 0 and entry["slew"] == 0 and entry["load"] == 0:
                values[f"m{entry['copy']}_e1_transition"] = per_state[entry["state"]]
        tables, _ = characterise.logic_figures(self.cell, CORNER, self.arcs, self.copies, values, self.leakage)
        return tables[0]["transition", "rise"][0][0]

    def test_pin_a_has_three_side_states(self):
        self.assertEqual(self.arcs[0].pin, "A")
        self.assertEqual(len(self.arcs[0].states), 3)
        self.assertEqual(self.arcs[0].sense, "positive_unate")

    def test_worst_slew_over_side_states_in_both_orders(self):
        self.assertAlmostEqual(self.transition_at_first_point([1e-11, 3e-11, 2e-11]), 0.03)
        self.assertAlmostEqual(self.transition_at_first_point([3e-11, 2e-11, 1e-11]), 0.03)

    def test_edges_swapped_against_the_sense_fail(self):
        values = synthetic_values(self.cell, self.arcs, self.names, self.copies, swap_rails=True)
        with self.assertRaisesRegex(characterise.CharacterisationError, "not settled"):
            characterise.logic_figures(self.cell, CORNER, self.arcs, self.copies, values, self.leakage)

    def test_output_short_of_its_rail_fails(self):
        values = synthetic_values(self.cell, self.arcs, self.names, self.copies)
        values[f"m{self.copies[-1]['copy']}_e2_final"] = 0.03
        with self.assertRaisesRegex(characterise.CharacterisationError, "not settled"):
            characterise.logic_figures(self.cell, CORNER, self.arcs, self.copies, values, self.leakage)

    def test_output_just_inside_its_rail_passes(self):
        values = synthetic_values(self.cell, self.arcs, self.names, self.copies)
        values[f"m{self.copies[-1]['copy']}_e2_final"] = 0.02
        characterise.logic_figures(self.cell, CORNER, self.arcs, self.copies, values, self.leakage)

    def test_deck_measures_both_edges_of_every_copy(self):
        self.assertEqual(len(self.copies), (3 + 1 + 1) * 2 * 2)
        self.assertIn(f"m{self.copies[0]['copy']}_e2_delay", self.names)


class Leakage(unittest.TestCase):
    def setUp(self):
        self.states = [{"A": 0}, {"A": 1}]

    def test_least_positive_leakage_passes(self):
        figures = characterise.leakage_figures({"ml0_power": 1e-15, "ml1_power": 3e-11}, self.states)
        self.assertEqual(figures, [({"A": 0}, 1e-15), ({"A": 1}, 3e-11)])

    def test_negative_leakage_fails(self):
        with self.assertRaisesRegex(characterise.CharacterisationError, "state {'A': 1} gives negative leakage power -1e-15 W"):
            characterise.leakage_figures({"ml0_power": 3e-11, "ml1_power": -1e-15}, self.states)


class Inputs(unittest.TestCase):
    def test_missing_description_fails(self):
        with self.assertRaises(characterise.CharacterisationError):
            characterise.load_description(CASES / "no_such.toml")

    def test_garbled_description_fails(self):
        with self.assertRaises(characterise.CharacterisationError):
            characterise.load_description(CASES / "garbled.toml")

    def test_falling_index_fails(self):
        with self.assertRaisesRegex(characterise.CharacterisationError, "slews_ns"):
            characterise.check_cell({**majority_cell(), "slews_ns": [0.2, 0.05]}, "probe.toml")

    def test_single_index_fails(self):
        with self.assertRaisesRegex(characterise.CharacterisationError, "loads_pf"):
            characterise.check_cell({**majority_cell(), "loads_pf": [0.01]}, "probe.toml")

    def test_missing_netlist_fails(self):
        with self.assertRaisesRegex(characterise.CharacterisationError, "cannot read"):
            characterise.subckt_ports(CASES / "no_such.spice", "probe")

    def test_netlist_without_the_cell_fails(self):
        with self.assertRaisesRegex(characterise.CharacterisationError, "no .subckt other"):
            characterise.subckt_ports(CASES / "probe.spice", "other")

    def test_ports_in_netlist_order(self):
        self.assertEqual(characterise.subckt_ports(CASES / "probe.spice", "probe"), ["A", "B", "C", "Y", "VDD", "VSS"])

    def test_ports_in_the_expected_order_pass(self):
        characterise.require_ports(CASES / "probe.spice", "probe", ("A", "B", "C", "Y", "VDD", "VSS"))

    def test_ports_in_another_order_fail(self):
        with self.assertRaisesRegex(characterise.CharacterisationError, "has ports A B C Y VDD VSS, not B A C Y VDD VSS"):
            characterise.require_ports(CASES / "probe.spice", "probe", ("B", "A", "C", "Y", "VDD", "VSS"))

    def test_missing_port_fails(self):
        with self.assertRaisesRegex(characterise.CharacterisationError, "has ports"):
            characterise.require_ports(CASES / "probe.spice", "probe", ("A", "B", "C", "Y", "VDD"))

    def test_lef_with_a_garbled_size_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "probe.lef"
            path.write_text("MACRO probe\n  SIZE 2.4O BY 3.78 ;\nEND probe\n")
            with self.assertRaisesRegex(characterise.CharacterisationError, "not a number"):
                characterise.lef_area(path, "probe")

    def test_lef_without_size_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "probe.lef"
            path.write_text("MACRO probe\n  CLASS CORE ;\nEND probe\n")
            with self.assertRaisesRegex(characterise.CharacterisationError, "no SIZE"):
                characterise.lef_area(path, "probe")

    def test_corner_label(self):
        self.assertEqual(characterise.corner_label({"name": "ss", "vdd": 1.08, "temp": 125}), "ss_1p08V_125C")
        self.assertEqual(characterise.corner_label({"name": "ff", "vdd": 1.32, "temp": -40}), "ff_1p32V_m40C")


class Functions(unittest.TestCase):
    def test_inverter_is_negative_unate(self):
        states = functions.sensitising_states(functions.parse("!A"), "A", ["A"])
        self.assertEqual(states, [({}, "negative_unate")])

    def test_exclusive_or_is_refused(self):
        states = functions.sensitising_states(functions.parse("A^B"), "A", ["A", "B"])
        with self.assertRaises(functions.FunctionError):
            functions.timing_sense(states)

    def test_garbled_function_fails(self):
        for text in ("A&", "(A|B", "A B", "A$B", ""):
            with self.subTest(text=text), self.assertRaises(functions.FunctionError):
                functions.parse(text)

    def test_precedence(self):
        tree = functions.parse("A|B&!C")
        self.assertEqual(functions.evaluate(tree, {"A": 0, "B": 1, "C": 0}), 1)
        self.assertEqual(functions.evaluate(tree, {"A": 0, "B": 1, "C": 1}), 0)


if __name__ == "__main__":
    unittest.main()
