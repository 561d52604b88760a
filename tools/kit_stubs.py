#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path


class KitError(Exception):
    pass


def read_cells(text):
    cells = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        name, *pins = [field for field in fields[1:] if "=" not in field] or [""]
        if not all(re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", word) for word in [name, *pins]):
            raise KitError(f"not a list of Verilog identifiers: {line}")
        if name in cells or len(set(pins)) != len(pins) or not {"VDD", "VSS"} <= set(pins):
            raise KitError(f"repeated name or pin, or no VDD and VSS: {line}")
        cells[name] = pins
    if not cells:
        raise KitError("no .subckt found")
    return cells


def stubs(cells):
    # Every pin is an input, so that add -global_input accepts the supply pins and expose -input
    # finds no driver to cut.
    return "\n".join(f"module {name} ({', '.join(pins)});\n  input {', '.join(pins)};\nendmodule\n"
                     for name, pins in cells.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write empty Verilog modules with the pin order of a SPICE cell library.")
    parser.add_argument("kit", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        text = stubs(read_cells(args.kit.read_text()))
    except (KitError, OSError, UnicodeDecodeError) as error:
        print(f"kit_stubs: error: {args.kit}: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
