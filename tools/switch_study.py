#!/usr/bin/env python3
"""Standby rails, leakage and hold SNM of one column against the sizes of its SVL switches."""
import argparse
import csv
import itertools
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss_cold": ("ss", 1.08, -20),
    "ff_hot": ("ff", 1.32, 85),
    "sf_cold": ("sf", 1.08, -20),
    "fs_hot": ("fs", 1.08, 85),
}
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def resized(cell, sizes):
    """The switch cell with its two devices at the sizes given as (width, length) in um."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    for device, (width, length) in sizes.items():
        pattern = re.compile(rf"^({device} .*?) w=\S+ l=\S+", re.M)
        text, count = pattern.subn(rf"\g<1> w={width}u l={length}u", text)
        if count != 1:
            raise SystemExit(f"{device} not found once in {cell}")
    return text


# METERS ON THE SWITCH DEVICES
# Each device's channel current runs through a 0 V source, so the study can split a rail's current
# between the main and the weak device. The rail node keeps its name.
METERS = {
    "svl_upper": (("XMAIN VDDC ", "XMAIN UP_MAIN ", "VMETER_MAIN UP_MAIN VDDC 0"),
                  ("XWEAK VDDA VDDA VDDC ", "XWEAK VDDA VDDA UP_WEAK ", "VMETER_WEAK UP_WEAK VDDC 0")),
    "svl_lower": (("XMAIN VSSC ", "XMAIN LO_MAIN ", "VMETER_MAIN VSSC LO_MAIN 0"),
                  ("XWEAK VSS VSS VSSC ", "XWEAK VSS VSS LO_WEAK ", "VMETER_WEAK VSSC LO_WEAK 0")),
}
SHARES = """
* SHARE OF EACH RAIL CARRIED BY THE MAIN DEVICE
let up_main = i(v.xcol.xup.vmeter_main)[point]
let up_weak = i(v.xcol.xup.vmeter_weak)[point]
let lo_main = i(v.xcol.xlo.vmeter_main)[point]
let lo_weak = i(v.xcol.xlo.vmeter_weak)[point]
let upper_main_share = up_main / (up_main + up_weak) * 100
let lower_main_share = lo_main / (lo_main + lo_weak) * 100
echo "upper_main_share = $&upper_main_share"
echo "lower_main_share = $&lower_main_share"
"""


def metered(cell, text):
    for old, new, meter in METERS[cell]:
        if text.count(old) != 1:
            raise SystemExit(f"{old.strip()} not found once in {cell}")
        text = text.replace(old, new).replace(".ends", f"{meter}\n.ends")
    return text


def deck(corner, weak_n, weak_p, main_p, main_n):
    process, vdd, temp = CORNERS[corner]
    hold = (ROOT / "benches" / "hold.sp").read_text().splitlines()
    body = [line for line in hold[1:] if not line.startswith(".include") and not line.startswith(".param vdd")]
    body = "\n".join(body).replace("* EVERY CELL AT ITS RAILS", SHARES + "\n* EVERY CELL AT ITS RAILS", 1)

    # the hold bench probes the extracted column's flat names, the study simulates the schematic column
    body = re.sub(r"\bxcol\.(xc\d+|xc\{\$row\}|xsa)_(\w+)", r"xcol.\1.\2", body)
    parts = [
        "switch study: hold bench with resized switches",
        f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    for cell in ("bitcell", "precharge_write", "sense_amp"):
        parts.append((ROOT / "cells" / f"{cell}.spice").read_text())
    parts.append(metered("svl_upper", resized("svl_upper", {"XWEAK": weak_n, "XMAIN": main_p})))
    parts.append(metered("svl_lower", resized("svl_lower", {"XWEAK": weak_p, "XMAIN": main_n})))
    parts.append((ROOT / "cells" / "column.spice").read_text())
    parts.append(body)
    return "\n".join(parts) + "\n"


def run(case):
    corner, sizes = case
    with tempfile.TemporaryDirectory(prefix="study_") as folder:
        Path(folder, ".spiceinit").write_text(f"osdi '{MODELS}/osdi/psp103.osdi'\n")
        Path(folder, "deck.sp").write_text(deck(corner, *sizes))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=900)
        snm = subprocess.run([sys.executable, str(ROOT / "benches" / "snm.py"), folder],
                             capture_output=True, text=True, timeout=120)
    figures = {}
    for line in (result.stdout + snm.stdout).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = {"vddc", "vssc", "cell_v", "leak_pa_per_bit", "snm_mv", "upper_main_share", "lower_main_share"} - set(figures)
    if result.returncode or snm.returncode or missing:
        raise RuntimeError(f"{corner} {sizes}: missing {sorted(missing)}\n{result.stdout[-1500:]}\n{snm.stderr}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    size = lambda text: tuple(float(value) for value in text.split(","))
    parser.add_argument("--weak-n", nargs="+", type=size, default=[(0.15, 0.13)])
    parser.add_argument("--weak-p", nargs="+", type=size, default=[(0.3, 0.4)])
    parser.add_argument("--main-p", nargs="+", type=size, default=[(2, 0.4)])
    parser.add_argument("--main-n", nargs="+", type=size, default=[(1.5, 0.13)])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="-")
    args = parser.parse_args()

    cases = [(corner, sizes) for sizes in itertools.product(args.weak_n, args.weak_p, args.main_p, args.main_n)
             for corner in args.corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, cases))

    out = sys.stdout if args.out == "-" else open(args.out, "w", newline="")
    writer = csv.writer(out)
    writer.writerow(["corner", "weak_n", "weak_p", "main_p", "main_n", "vddc", "vssc", "cell_v",
                     "leak_pa_per_bit", "snm_mv", "upper_main_pct", "lower_main_pct"])
    for (corner, sizes), figures in zip(cases, results):
        writer.writerow([corner] + ["/".join(f"{value:g}" for value in size) for size in sizes]
                        + [f"{figures[name]:.4f}" for name in ("vddc", "vssc", "cell_v")]
                        + [f"{figures['leak_pa_per_bit']:.1f}", f"{figures['snm_mv']:.1f}"]
                        + [f"{figures['upper_main_share']:.0f}", f"{figures['lower_main_share']:.0f}"])


if __name__ == "__main__":
    main()
