import unittest

from test_word_constraints import bracketed, constraint, measures, run, word_cell

VDD = 1.2
QUICK, SLOW = 0.01, 1.0
PUSHOUT = 0.1
RAIL_SHARE = 0.1
MARGIN = 0.010
CLOCK = 1.0
COPIES = ("reference", "passing", "failing")
SEARCHES = ("miss", "match")


class WriteEnd(unittest.TestCase):
    """The least time from WL falling to CLK rising, both slews 0.01 ns, against a write of the stored word
    that ends a margin either side of it before a far-end one-bit miss and a full match."""

    @classmethod
    def setUpClass(cls):
        cell = word_cell()
        cls.limit = constraint(cell, "WL", "setup_rising", "CLK", "fall", QUICK, QUICK)
        cls.other = constraint(cell, "WL", "setup_rising", "CLK", "fall", QUICK, SLOW)
        cls.passing, cls.failing = cls.limit + MARGIN, cls.limit - MARGIN
        edges = {"PASS": (CLOCK - cls.passing, QUICK), "FAIL": (CLOCK - cls.failing, QUICK)}
        text, cls.seconds = run("cam_word_write_end", edges)
        names = ["clock"] + [f"{copy}_{search}_{kind}" for copy in COPIES for search in SEARCHES for kind in ("rise", "stray")]
        late = [f"{copy}_{search}_rise" for copy in ("passing", "failing") for search in SEARCHES]
        cls.values = measures(text, names, may_fail=late)
        cls.clock = cls.values["clock"]

    def delay(self, copy, search):
        """Time in s from CLK to the output that the search must raise, or None where it never rose."""
        rise = self.values[f"{copy}_{search}_rise"]
        return None if rise is None else rise - self.clock

    def evaluates(self, copy, search):
        """Whether the search raises its output within a tenth over its undisturbed delay while the other stays low."""
        delay, reference = self.delay(copy, search), self.delay("reference", search)
        in_time = delay is not None and delay <= (1 + PUSHOUT) * reference
        return in_time and self.values[f"{copy}_{search}_stray"] < RAIL_SHARE * VDD

    def described(self, copy):
        shown = []
        for search in SEARCHES:
            delay = self.delay(copy, search)
            shown.append(f"{search} {'never rose' if delay is None else f'{delay * 1e12:.1f} ps'}"
                         f" against {self.delay('reference', search) * 1e12:.1f} ps")
        return ", ".join(shown)

    def test_clock_rises_where_the_gaps_assume(self):
        self.assertAlmostEqual(self.clock * 1e9, CLOCK, places=4)

    def test_undisturbed_searches_evaluate_right(self):
        for search, output, lead in (("miss", "MISS", "\n"), ("match", "MATCH", "")):
            delay = self.delay("reference", search)
            shown = "never rises" if delay is None else f"rises {delay * 1e12:.1f} ps after CLK"
            print(f"{lead}cam_word undisturbed {search}: {output} {shown}, the other output peaks at "
                  f"{self.values[f'reference_{search}_stray'] * 1e3:.1f} mV")
        for search in SEARCHES:
            with self.subTest(search=search):
                self.assertIsNotNone(self.delay("reference", search))
                self.assertLess(self.values[f"reference_{search}_stray"], RAIL_SHARE * VDD)

    def test_both_searches_hold_with_the_gap_a_margin_longer(self):
        print(f"\ncam_word least WL fall to CLK rise, both slews 0.01 ns: Liberty {self.limit * 1e3:.1f} ps")
        print(f"WL falling {self.passing * 1e3:.1f} ps before CLK: {self.described('passing')}")
        for search in SEARCHES:
            with self.subTest(search=search):
                self.assertTrue(self.evaluates("passing", search),
                                f"WL {self.passing * 1e3:.1f} ps before CLK: {self.described('passing')}")

    def test_a_search_fails_or_pushes_out_with_the_gap_a_margin_shorter(self):
        print(f"\ncam_word least WL fall to CLK rise, both slews 0.01 ns: Liberty {self.limit * 1e3:.1f} ps")
        print(f"WL falling {self.failing * 1e3:.1f} ps before CLK: {self.described('failing')}")
        self.assertFalse(all(self.evaluates("failing", search) for search in SEARCHES),
                         f"WL {self.failing * 1e3:.1f} ps before CLK left both searches undisturbed: {self.described('failing')}")

    def test_doubled_or_other_slew_limit_is_refused(self):
        print(f"\ncam_word least WL fall to CLK rise, both slews 0.01 ns: Liberty {self.limit * 1e3:.1f} ps, "
              f"doubled {2 * self.limit * 1e3:.1f} ps, deck failing at {self.failing * 1e3:.1f} ps and passing at {self.passing * 1e3:.1f} ps")
        print(f"cam_word least WL fall to CLK rise, WL slew 1 ns: Liberty {self.other * 1e3:.1f} ps")
        self.assertTrue(bracketed(self.limit, self.failing, self.passing))
        self.assertFalse(bracketed(2 * self.limit, self.failing, self.passing))
        self.assertFalse(bracketed(self.other, self.failing, self.passing))


if __name__ == "__main__":
    unittest.main()
