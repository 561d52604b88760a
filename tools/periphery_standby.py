#!/usr/bin/env python3
"""VDD current of the sleeping macro, block by block: the standby bench on a copy whose blocks have meters."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAVES = ("bitcell", "svl_upper", "svl_lower", "precharge_write", "sense_amp", "row_decoder", "wl_driver",
          "access_timing", "switch_driver")

CORNERS = {
    "tt": ("tt", "typ", 1.2, 27),
    "ff_hot": ("ff", "bcs", 1.32, 85),
    "ss_cold": ("ss", "wcs", 1.08, -20),
    "sf_cold": ("sf", "typ", 1.08, -20),
    "fs_hot": ("fs", "typ", 1.08, 85),
}

# macro instances by block; the switch driver sits on VDDA and counts in the standby figure
MACRO_BLOCKS = (("control", r"XCTL"), ("access_timing", r"XTIM"), ("row_decoder", r"XDEC"),
                ("wordline_drivers", r"XWL\d+"))
COLUMN_BLOCKS = (("data_gating", "XPW"), ("sense_amplifiers", "XSA"))
BLOCKS = [name for name, _ in MACRO_BLOCKS] + [name for name, _ in COLUMN_BLOCKS]
COLUMNS = 16
BITS = 256
FIGURE = re.compile(r"^meter_(\w+)\s*=\s*([-+0-9.eE]+)")


class TraceError(Exception):
    pass


# TRACED COPIES

def metered(text, cell, blocks):
    """The subcircuit `cell` with the VDD pin of each block's instances moved to a net behind a meter."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {cell} ")), None)
    if start is None:
        raise TraceError(f"no subcircuit {cell}")
    found = {name: 0 for name, _ in blocks}
    for index in range(start + 1, len(lines)):
        if lines[index].lower().startswith(".ends"):
            end = index
            break
        fields = lines[index].split()
        for name, pattern in blocks:
            if fields and re.fullmatch(pattern, fields[0]):
                if fields.count("VDD") != 1:
                    raise TraceError(f"{fields[0]} in {cell} has {fields.count('VDD')} VDD pins, not one")
                lines[index] = " ".join(f"VDD_{name.upper()}" if field == "VDD" else field for field in fields)
                found[name] += 1
    else:
        raise TraceError(f"{cell} has no .ends")
    missing = [name for name, count in found.items() if not count]
    if missing:
        raise TraceError(f"no instance of {', '.join(missing)} in {cell}")
    meters = [f"VMETER_{name.upper()} VDD VDD_{name.upper()} 0" for name, _ in blocks]
    return "\n".join(lines[:end] + ["", "* BLOCK METERS"] + meters + lines[end:]) + "\n"


def deck(corner):
    process, parasitic, vdd, temp = CORNERS[corner]
    bench = (ROOT / "benches" / "standby.sp").read_text().splitlines()
    if not bench[0] or bench[0].startswith((".", "*")):
        raise TraceError("benches/standby.sp has no title line")
    body = [line for line in bench[1:] if not line.startswith((".include", ".param vdd="))]

    # average of every meter over the last tenth of the sleep, as the standby figure is taken
    averages = ["", "* BLOCK CURRENTS OVER THE LAST TENTH OF THE SLEEP", "let tenth = time[length(time) - 1] * 0.9"]
    saves = ["save " + " ".join(f"i(v.xdut.vmeter_{name})" for name, _ in MACRO_BLOCKS)]
    for name, _ in MACRO_BLOCKS:
        averages += [f"meas tran meter_{name} avg i(v.xdut.vmeter_{name}) from=$&tenth to=15m"]
    for name, _ in COLUMN_BLOCKS:
        total = []
        for column in range(COLUMNS):
            saves.append(f"save i(v.xdut.xcol{column}.vmeter_{name})")
            averages.append(f"meas tran {name}_{column} avg i(v.xdut.xcol{column}.vmeter_{name}) from=$&tenth to=15m")
            total.append(f"{name}_{column}")
        averages += [f"let meter_{name} = {' + '.join(total)}", f'echo "meter_{name} = $&meter_{name}"']
    averages += ["meas tran meter_total avg i(vvdd) from=$&tenth to=15m"]
    averages += [f'echo "meter_{name} = $&meter_{name}"' for name, _ in MACRO_BLOCKS]
    averages += ['echo "meter_total = $&meter_total"']

    control = body.index(".control")
    tran = next(index for index, line in enumerate(body) if line.startswith("tran "))
    body = body[:control + 1] + saves + body[control + 1:tran + 1] + averages + body[tran + 1:]

    macro = metered((ROOT / "cells" / "pirstandbyram.spice").read_text(), "pirstandbyram", MACRO_BLOCKS)
    column = metered((ROOT / "cells" / "column.spice").read_text(), "column", COLUMN_BLOCKS)
    header = [f"{bench[0]}, block meters on VDD",
              f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".lib {MODELS}/cornerMOShv.lib mos_{process}",
              f".temp {temp}", f".param vdd={vdd}", f".include {STDCELL}",
              f".include {ROOT}/build/logic/sram_ctrl.spice"]
    leaves = [(ROOT / "cells" / f"{cell}.spice").read_text() for cell in LEAVES]
    return "\n".join(header + leaves + [column, macro] + body) + "\n"


# RUN

def figures(output):
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            # a meter carries the block's current from VDD, the supply source sends it out, so their signs differ
            sign = -1 if match.group(1) == "total" else 1
            values[match.group(1)] = sign * float(match.group(2)) * 1e12 / BITS
    missing = [name for name in BLOCKS + ["total"] if name not in values]
    if missing:
        raise TraceError(f"the run printed no current for {', '.join(missing)}")
    return values


def run(corner, out):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    osdi = "\n".join(f"osdi '{KIT}/libs.tech/ngspice/osdi/{name}.osdi'" for name in ("psp103", "psp103_nqs"))
    (folder / ".spiceinit").write_text(osdi + "\nset num_threads=1\nset ng_nomodcheck\n")
    (folder / "traced.sp").write_text(deck(corner))
    result = subprocess.run(["ngspice", "-b", "traced.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "ROOT": str(ROOT)}, timeout=3600)
    (folder / "traced.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise TraceError(f"{corner}: ngspice exited {result.returncode}, see {folder / 'traced.log'}")
    return figures(result.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["tt", "ff_hot"], choices=sorted(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build" / "periphery"))
    args = parser.parse_args()
    out = Path(args.out)
    try:
        with ThreadPoolExecutor(len(args.corners)) as pool:
            results = dict(zip(args.corners, pool.map(lambda corner: run(corner, out), args.corners)))
    except TraceError as error:
        print(f"periphery_standby: {error}", file=sys.stderr)
        return 1
    print("block," + ",".join(f"{corner}_pa_per_bit" for corner in args.corners))
    for name in BLOCKS + ["total"]:
        print(name + "," + ",".join(f"{results[corner][name]:.2f}" for corner in args.corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
