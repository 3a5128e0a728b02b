import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))

import ngspice
from ph_word import CELL, GATE, Word, instance_line, run_command
from ph_word_schematic import FAR_BIT, STORED, held_waveforms, number, path_figures, source_lines

NAMES = ("mismatch_path", "reference_path")


def deck(setting, word):
    """OUT and OUTB held at VDD and ENL at VSS inside the gate, with CLK high, the far bit
    mismatching and every other search pair active. WL stays high so that the operating point
    holds the stored word."""
    vdd = setting.vdd
    lines = [f"* {CELL} path currents at {setting.label}", *setting.include_lines()]
    lines += source_lines(held_waveforms(STORED ^ (1 << FAR_BIT)), vdd)
    lines += [f"vclk clk 0 {vdd}", instance_line()]

    # Sources inside the word
    # ngspice names a net n of the instance xdut as xdut.n, so a source on that name joins it.
    lines += [f"vout {word.node('out', GATE)} 0 {vdd}", f"voutb {word.node('outb', GATE)} 0 {vdd}",
              f"venl {word.node('enl', GATE)} 0 0"]

    lines += [".control", "op", "let mismatch_path = -i(vout)", "let reference_path = -i(voutb)",
              f"print {' '.join(NAMES)}", f"echo {ngspice.END_MARK}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(values):
    """The printed figures by name. The ratio keeps every digit that ngspice gave, so that rounding
    never carries it across a limit."""
    paths = path_figures(values["mismatch_path"], values["reference_path"])
    return {"mismatch_ua": number(paths["mismatch_ua"]), "reference_ua": number(paths["reference_ua"]),
            "ratio": f"{paths['ratio']:.10g}"}


def measure(setting):
    output, seconds = ngspice.run(setting.folder, "ph_paths", deck(setting, Word(setting.netlist)))
    return figures(ngspice.parse(output, NAMES)), [f"ngspice took {seconds:.1f} s of CPU"]


def main(environment=None):
    return run_command("ph_paths", measure, environment)


if __name__ == "__main__":
    sys.exit(main())
