#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNER_STA = ROOT / "flow" / "corner_sta.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "sram_ctrl"
THREADS = 2
FLOW_TIMEOUT_S = 25 * 60
STA_TIMEOUT_S = 5 * 60
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# REPORT PARSING
def route_violations(log_text):
    if "DRT-0198" not in log_text:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("no violation count in the routing log")
    return int(counts[-1])


def worst_slack(report_text, side):
    values = re.findall(rf"^worst slack {side} (\S+)\s*$", report_text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"unparsed worst slack {side}: {values[0]!r}") from None
    if value != value or abs(value) > 1e3:
        raise FlowError(f"worst slack {side} is not a finite slack: {values[0]!r}")
    return value


def unannotated_drivers(report_text):
    found = re.findall(r"^unannotated drivers (\d+)\s*$", report_text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("no count of unannotated drivers")
    return int(found[0])


def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no slack to judge")
    return min(values)


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# FLOW
def work_dir():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) / "seq_flow" if signoff_dir else ROOT / "build" / "flow"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")

    # Every run starts clean, because make does not see changes to the config or its hooks.
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
        "finish",
    ]
    log_path = work / "make.log"
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"flow timed out after {FLOW_TIMEOUT_S} s, see {log_path}") from None
    if result.returncode != 0:
        raise FlowError(f"flow failed with code {result.returncode}, see {log_path}")


def run_corner(work, results, corner):
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), PLATFORM, "libs.ref/sg13g2_stdcell/lib", LIBERTY[corner])
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (liberty, odb, spef, SDC, CORNER_STA):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    environment = dict(os.environ, STA_ODB=str(odb), STA_SPEF=str(spef), STA_SDC=str(SDC), STA_LIBERTY=str(liberty))
    command = ["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(CORNER_STA)]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing at the {corner} corner timed out") from None
    log_path = work / f"sta_{corner}.log"
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed, see {log_path}")
    if unannotated_drivers(result.stdout):
        raise FlowError(f"nets without parasitics at the {corner} corner, see {log_path}")
    return worst_slack(result.stdout, "max"), worst_slack(result.stdout, "min")


def main():
    work = work_dir()
    start = time.monotonic()
    try:
        run_flow(work)
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        results = work / "results" / PLATFORM / DESIGN / "base"
        read_report(logs / "6_report.log")
        violations = route_violations(read_report(logs / "5_2_route.log"))
        slacks = {corner: run_corner(work, results, corner) for corner in LIBERTY}
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    print(f"seq_flow: flow and timing took {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)
    for corner, (setup, hold) in slacks.items():
        print(f"seq_flow: {corner} setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {worst(hold for _, hold in slacks.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
