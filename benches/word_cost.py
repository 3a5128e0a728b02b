import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

WORDS = 8                # cam8x8 is eight cam_word rows
KEY_WALK_NS = 20         # cam_search walks the one-bit mismatch over every position in one run


class CostError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CostError(f"cannot read {path}: {error.strerror}") from None


def one(pattern, text, what, path):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise CostError(f"{path} gives {len(found)} values of {what}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise CostError(f"{path}: {what} '{found[0]}' is not a number") from None
    if not value > 0:
        raise CostError(f"{path}: {what} {found[0]} is not positive")
    return value


def devices(netlist):
    count = sum(1 for line in read(netlist).splitlines() if re.match(r"X\S*\s.*\bsg13_lv_[np]mos\b", line))
    if count == 0:
        raise CostError(f"{netlist} holds no MOS device")
    return count


# PREDICTION
# An ngspice run costs about the same per device and per simulated nanosecond, so the macro's run scales
# by its devices and by its shorter key walk
def macro_cpu_s(word_cpu_s, word_ns):
    return word_cpu_s * WORDS * KEY_WALK_NS / word_ns


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Cost of one ph_word run on the extracted cam_word, and the predicted cam_search run.")
    parser.add_argument("--run", default=str(ROOT / "build/signoff/cisla/spec/ph_word/tt"), help="signoff's folder of one ph_word run")
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/cam_word.spice"))
    options = parser.parse_args(arguments)
    try:
        run = Path(options.run)
        cpu_s = one(r"ngspice took ([^ ]+) s of CPU", read(run / "command.log"), "CPU seconds", run / "command.log")
        word_ns = one(r"^tran \S+ ([0-9.eE+-]+)n\s*$", read(run / "ph_word.sp"), "simulated time", run / "ph_word.sp")
        count = devices(options.netlist)
        print(f"ph_word.cpu_s = {cpu_s:.1f}")
        print(f"ph_word.devices = {count}")
        print(f"ph_word.simulated_ns = {word_ns:g}")
        print(f"cam_search.devices = {WORDS * count}")
        print(f"cam_search.predicted_core_min = {macro_cpu_s(cpu_s, word_ns) / 60:.2f}")
    except CostError as error:
        print(f"word_cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
