#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

FOLDER = re.compile(r"^(?P<corner>[a-z]+_[a-z]+|tt)(?:_temp_(?P<temp>-?[0-9.]+))?$")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan)$", re.M)
NAMES = ("leak_pa_per_bit", "transistor_pa_per_bit", "leak_error_pct", "vddc", "vssc", "transistor_vddc",
         "transistor_vssc", "awake_pa_per_bit", "transistor_awake_pa_per_bit", "wake_rails_pj",
         "wake_sequencer_pj", "wake_access_pj", "wake_energy_pj", "break_even_us")


class SweepError(Exception):
    pass


def read_figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise SweepError(f"{name} printed twice")
        found[name] = float(value)
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise SweepError(f"{missing[0]} not printed")
    return [found[name] for name in NAMES]


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="+", type=Path, help="spec folders of signoff sim runs of the model bench")
    options = parser.parse_args(arguments)
    rows = []
    try:
        for spec in options.spec:
            for folder in sorted((spec / "model").glob("*")):
                match = FOLDER.match(folder.name)
                if not match or not match["temp"]:
                    raise SweepError(f"{folder} is not named CORNER_temp_T")
                log = folder / "command.log"
                if not log.is_file():
                    raise SweepError(f"{log} is missing")
                try:
                    rows.append((match["corner"], float(match["temp"]), read_figures(log.read_text())))
                except SweepError as error:
                    raise SweepError(f"{log}: {error}") from None
    except SweepError as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    if not rows:
        print("model_sweep: no run of the model bench was found", file=sys.stderr)
        return 1
    print(",".join(("corner", "temp") + NAMES))
    for corner, temp, values in sorted(rows):
        print(",".join([corner, f"{temp:g}"] + [f"{value:.5g}" for value in values]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
