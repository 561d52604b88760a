#!/usr/bin/env python3
import argparse
import csv
import math
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import host  # noqa: E402
import macro_check  # noqa: E402

CONFIG = "signoff/pirstandbyram.toml"
BENCH = "power"
OHMS = 1
TOLERANCE_PCT = 0.5
TITLE = "power blocks: the power bench with every block on its own supply net, whole macro"


class SplitError(Exception):
    pass


# DEVICE LINES

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    rest: list = field(default_factory=list)      # value and parameters, as written
    comment: str = ""

    def parameter(self, key):
        for token in self.rest:
            name, _, value = token.partition("=")
            if name.lower() == key:
                return value
        return None

    def text(self):
        code = " ".join([self.name] + self.nodes + ([self.model] if self.model else []) + self.rest)
        return f"{code}        {self.comment}" if self.comment else code


def parse_device(line):
    """An X, M, R or C line; anything else, or a line whose fields do not fit, is an error."""
    code, marker, comment = line.partition(" $")
    comment = "$" + comment if marker else ""
    tokens = code.split()
    if not tokens or not re.fullmatch(r"[A-Za-z]\w*", tokens[0]):
        raise SplitError(f"not a device line: {line!r}")
    name, kind = tokens[0], tokens[0][0].upper()
    if kind == "X":
        first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        if first < 3:
            raise SplitError(f"{name}: no nodes or no subcircuit in {line!r}")
        device = Device(name, tokens[1:first - 1], tokens[first - 1], tokens[first:], comment)
    elif kind == "M":
        if len(tokens) < 6 or any("=" in token for token in tokens[1:6]):
            raise SplitError(f"{name}: a MOSFET needs four nodes and a model in {line!r}")
        device = Device(name, tokens[1:5], tokens[5], tokens[6:], comment)
    elif kind in "RC":
        if len(tokens) < 4 or any("=" in token for token in tokens[1:4]):
            raise SplitError(f"{name}: two nodes and a value expected in {line!r}")
        device = Device(name, tokens[1:3], "", tokens[3:], comment)
    else:
        raise SplitError(f"{name}: no rule for this kind of device in {line!r}")
    for token in device.rest[1 if kind in "RC" else 0:]:
        key, equals, value = token.partition("=")
        if not (key and equals and value):
            raise SplitError(f"{name}: garbled parameter {token!r} in {line!r}")
    return device


def rewrite_line(line, nets):
    """The device line with every node named in nets renamed; the line as it was if none is."""
    device = parse_device(line)
    nodes = [nets.get(node, node) for node in device.nodes]
    if nodes == device.nodes:
        return line
    device.nodes = nodes
    return device.text()


# SPLIT NETLISTS

def named(*patterns):
    return lambda device: any(re.fullmatch(pattern, device.name, re.IGNORECASE) for pattern in patterns)


def model(*names):
    return lambda device: device.model.lower() in names


def length(value):
    return lambda device: device.parameter("l") == value


def anything(device):
    return True


def subckt_start(lines, cell):
    for index, line in enumerate(lines):
        if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]:
            return index
    raise SplitError(f"no subcircuit {cell}")


def split_supplies(text, cell, rules):
    """Subcircuit `cell` with the supply pins of each rule's devices on the rule's nets, each net
    tied to its supply through OHMS. The first rule a device matches applies, and a rule that moves
    no device is an error."""
    lines = text.splitlines()
    start = subckt_start(lines, cell)
    moved = [0] * len(rules)
    ties = {}
    end = None
    for index in range(start + 1, len(lines)):
        line = lines[index].strip()
        if line.lower().startswith(".ends"):
            end = index
            break
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise SplitError(f"{cell}: continuation lines are not split: {line!r}")
        if line.startswith("."):
            raise SplitError(f"{cell}: unexpected control line {line!r}")
        device = parse_device(line)
        for number, (pick, nets) in enumerate(rules):
            if pick(device):
                rewritten = rewrite_line(line, nets)
                if rewritten != line:
                    lines[index] = rewritten
                    moved[number] += 1
                    for supply, net in nets.items():
                        if supply in device.nodes:
                            if ties.setdefault(net, supply) != supply:
                                raise SplitError(f"{cell}: {net} is tied to both {ties[net]} and {supply}")
                break
    if end is None:
        raise SplitError(f"{cell} has no .ends")
    idle = [" ".join(rules[number][1].values()) for number, count in enumerate(moved) if not count]
    if idle:
        raise SplitError(f"{cell}: no device moved onto {', '.join(idle)}")
    resistors = [f"R{net} {supply} {net} {OHMS}" for net, supply in ties.items()]
    return "\n".join(lines[:end] + ["", "* SUPPLY SPLIT"] + resistors + lines[end:]) + "\n"


def drop_subckt(text, cell):
    lines = text.splitlines()
    start = subckt_start(lines, cell)
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise SplitError(f"{cell} has no .ends")
    return "\n".join(lines[:start] + lines[end + 1:]) + "\n"


# BLOCKS AND GROUPS

# the last stage of each global line, PRE_N, SAE, WLE, WWLE, RREF and WEN
LINE_DRIVERS = ("XPP5", "XNP5", "XPS3", "XNS3", "XPW8", "XNW8", "XPWW3", "XNWW3", "XPRF3", "XNRF3", "XPX6", "XNX6")
REPLICA = (r"XPRW\d", r"XNRW\d", "XPRB", r"XRA\d", r"XRB\d", r"XRL\d", "XRIN", r"XPRA\d", r"XNRA\d", r"XRAG\d")

MACRO_RULES = [
    (named("XCTL"), {"VDD": "VDD_CTRL"}),
    (named("XTIM"), {"VDD": "VDD_TIMING"}),
    (named("XDEC"), {"VDD": "VDD_DECODER"}),
    (named(r"XWL\d+"), {"VDD": "VDD_WORDLINES"}),
    (named(r"XCOL\d+"), {"VDD": "VDD_COLUMNS"}),
]
CONTROL_RULES = [
    (model("sg13g2_dfrbpq_1", "sg13g2_lgcp_1"), {"VDD": "VDD_FLOPS"}),
    (anything, {"VDD": "VDD_CELLS"}),
]
TIMING_RULES = [
    (named(*LINE_DRIVERS), {"VDD": "VDD_DRIVERS"}),
    (named(*REPLICA), {"VDD": "VDD_REPLICA"}),
    (length("0.25u"), {"VDD": "VDD_DELAY"}),
    (anything, {"VDD": "VDD_GATES"}),
]


@dataclass
class Meter:
    block: str
    group: str
    node: str           # far side of the resistor
    tie: str            # near side, toward VDD

    @property
    def key(self):
        return self.node.replace(".", "_")


METERS = [
    Meter("sram_ctrl", "all", "xdut.vdd_ctrl", "vdd"),
    Meter("sram_ctrl", "flip-flops", "xdut.xctl.vdd_flops", "xdut.vdd_ctrl"),
    Meter("sram_ctrl", "other cells", "xdut.xctl.vdd_cells", "xdut.vdd_ctrl"),
    Meter("access_timing", "all", "xdut.vdd_timing", "vdd"),
    Meter("access_timing", "line drivers", "xdut.xtim.vdd_drivers", "xdut.vdd_timing"),
    Meter("access_timing", "delay stages", "xdut.xtim.vdd_delay", "xdut.vdd_timing"),
    Meter("access_timing", "replica row and bitline", "xdut.xtim.vdd_replica", "xdut.vdd_timing"),
    Meter("access_timing", "other gates", "xdut.xtim.vdd_gates", "xdut.vdd_timing"),
    Meter("row_decoder", "all", "xdut.vdd_decoder", "vdd"),
    Meter("wordline_drivers", "all", "xdut.vdd_wordlines", "vdd"),
    Meter("columns", "VDD part", "xdut.vdd_columns", "vdd"),
]
# Everything on VDDA is read at the bench's own VDDA source. Its power is 1.4 % below the unsplit deck's
# at tt (54.56 against 55.34 uW) with or without a 1 ohm resistor of its own (54.54 uW), so the shift comes
# with the split of VDD, while the VDD total moves by 0.03 %.
VDDA = ("VDDA", "array, precharge, switches and driver")
SUPPLIES = ("power_uw", "vdd_uw", "vdda_uw")


# DECK

def header_of(run_deck):
    """The corner's model, option, temperature and parameter lines that signoff put ahead of the cells."""
    lines = run_deck.splitlines()
    try:
        end = lines.index(".include cells.spice")
    except ValueError:
        raise SplitError("the reference deck does not include cells.spice")
    header = [line for line in lines[1:end] if line.strip()]
    if not any(line.startswith(".lib") for line in header) or vdd_of(header) is None:
        raise SplitError("the reference deck's header has no .lib or no .param vdd")
    return header


def vdd_of(header):
    values = [re.fullmatch(r"\.param vdd=([0-9.eE+-]+)", line.strip()) for line in header]
    values = [float(match.group(1)) for match in values if match]
    return values[-1] if values else None


def meter_lines(start, stop):
    lines = []
    for meter in METERS:
        lines += [f"let {meter.key} = -1",
                  f"let draw = v(vdd) * (v({meter.tie}) - v({meter.node})) / {OHMS}",
                  f"meas tran {meter.key} avg draw from={host.ns(start)} to={host.ns(stop)}"]
    return lines


def deck(header, cells, includes):
    """The power bench's host, supplies and measurements around the split macro.

    includes maps each include of host.macro() to its replacement, None to leave it out.
    """
    schedule = host.power_host()
    start, stop = schedule.marks["from"], schedule.marks["to"]
    lines = []
    for line in host.macro(schedule, TITLE, "power_vectors.sp"):
        if line.startswith(".include"):
            path = line.split(maxsplit=1)[1]
            if path not in includes:
                raise SplitError(f"the host includes {path}, which has no replacement here")
            if includes[path]:
                lines.append(f".include {includes[path]}")
        else:
            lines.append(line)
    lines[1:1] = header + [f".include {name}" for name in cells]

    saves = host.QSAVES + ["v(vdd)", "v(vdda)", "i(vdd)", "i(vdda)"]
    saves += sorted({f"v({meter.node})" for meter in METERS} | {f"v({meter.tie})" for meter in METERS})
    lines += host.simulate(schedule, saves)
    lines += ["", "* AVERAGE SUPPLY POWER OVER THE ALTERNATING CYCLES"]
    lines += host.power_lines(start, stop)
    lines += ["", "* AVERAGE POWER OF EVERY SPLIT NET"] + meter_lines(start, stop)
    lines += ["shell rm -f blocks.txt"]
    lines += [f'echo "{name} $&{name}" >> blocks.txt' for name in SUPPLIES]
    lines += [f'echo "{meter.key} $&{meter.key}" >> blocks.txt' for meter in METERS]
    lines += ["", "* READ SAMPLES"] + host.sample_lines(schedule.reads(), "q_samples.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS

def parse_powers(text):
    """Microwatts by key from blocks.txt: the supplies in uW, the meters in W."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise SplitError(f"blocks.txt:{number}: garbled line {line!r}")
        if fields[0] in values:
            raise SplitError(f"blocks.txt:{number}: {fields[0]} given twice")
        values[fields[0]] = value
    powers = {}
    for name in SUPPLIES:
        powers[name] = values.pop(name, None)
    for meter in METERS:
        value = values.pop(meter.key, None)
        powers[meter.key] = None if value is None else value * 1e6
    missing = [name for name, value in powers.items() if value is None]
    if missing:
        raise SplitError(f"blocks.txt has no {', '.join(missing)}")
    if values:
        raise SplitError(f"blocks.txt has unknown entries {', '.join(values)}")
    # a meas that found no window keeps the -1 it started from; no block returns power on average
    bad = [name for name, value in powers.items() if not (math.isfinite(value) and value >= 0)]
    if bad:
        raise SplitError(f"no measurement of {', '.join(bad)}")
    return powers


def deviation_pct(value, reference):
    return 100 * (value - reference) / reference


def table(powers, unsplit_uw):
    """Rows of block, group, uW and share of the supplies' total, then the totals and checks.

    A check row's share is its percent off the figure it is checked against."""
    total = powers["power_uw"]
    rows = [(meter.block, meter.group, powers[meter.key], 100 * powers[meter.key] / total) for meter in METERS]
    rows.append((*VDDA, powers["vdda_uw"], 100 * powers["vdda_uw"] / total))
    blocks = sum(powers[meter.key] for meter in METERS if meter.tie == "vdd") + powers["vdda_uw"]
    checks = [("total", "bench supplies", total, 100.0),
              ("check", "sum of blocks against supplies", blocks, deviation_pct(blocks, total)),
              ("check", "supplies against unsplit deck", unsplit_uw, deviation_pct(total, unsplit_uw))]
    for block in ("sram_ctrl", "access_timing"):
        whole = next(powers[meter.key] for meter in METERS if meter.block == block and meter.group == "all")
        parts = sum(powers[meter.key] for meter in METERS if meter.block == block and meter.group != "all")
        checks.append(("check", f"{block} groups against block", parts, deviation_pct(parts, whole)))
    failed = [f"{group} off by {share:+.3f} %" for block, group, _, share in checks
              if block == "check" and abs(share) > TOLERANCE_PCT]
    return rows + checks, failed


def write_csv(path, rows, comment):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["block", "group", "power_uw", "share_pct"])
        for block, group, power, share in rows:
            writer.writerow([block, group, f"{power:.2f}", f"{share:.3f}"])


def show(rows):
    print(f"{'block':<16} {'group':<40} {'uW':>8} {'%':>8}")
    for block, group, power, share in rows:
        print(f"{block:<16} {group:<40} {power:8.2f} {share:8.3f}")


# RUN

def commit():
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--"], cwd=ROOT).returncode
    return revision + (" with uncommitted changes" if changed else "")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def reference_run(corner, out):
    """The unsplit power bench through signoff; its folder gives the header and the cells."""
    if out.exists():
        shutil.rmtree(out)
    result = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    (out.parent / "reference.log").write_text(result.stdout + result.stderr)

    # signoff sim also exits 1 when a row misses its limit, so a failed run is told by its missing figure
    if result.returncode not in (0, 1):
        raise SplitError(f"signoff sim {BENCH} exited {result.returncode}, see {out.parent / 'reference.log'}")
    return unsplit_figure(result.stdout), out / "spec" / BENCH / corner


def unsplit_figure(text):
    figures = re.findall(r"\bactive_uw=(\S+)", text)
    if len(figures) != 1:
        raise SplitError(f"signoff sim printed {len(figures)} values of active_uw, not one")
    try:
        unsplit = float(figures[0].rstrip(","))
    except ValueError:
        raise SplitError(f"signoff sim printed active_uw={figures[0]}")
    if not 0 < unsplit < macro_check.UNMEASURED:
        raise SplitError("the unsplit power bench did not read back")
    return unsplit


def split_run(reference, folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(reference.parent.parent.parent / "spice" / ".spiceinit", folder / ".spiceinit")
    header = header_of((reference / "run.sp").read_text())

    # the run's cells hold the extracted column and every leaf; access_timing is replaced by its split copy
    cells = (reference / "cells.spice").read_text()
    if not re.search(r"^\.subckt column ", cells, re.MULTILINE | re.IGNORECASE):
        raise SplitError(f"{reference / 'cells.spice'} holds no column")
    (folder / "cells.spice").write_text(drop_subckt(cells, "access_timing"))
    (folder / "access_timing.spice").write_text(
        split_supplies((ROOT / "cells" / "access_timing.spice").read_text(), "access_timing", TIMING_RULES))
    (folder / "sram_ctrl.spice").write_text(
        split_supplies((ROOT / "build" / "logic" / "sram_ctrl.spice").read_text(), "sram_ctrl", CONTROL_RULES))
    (folder / "pirstandbyram.spice").write_text(
        split_supplies((ROOT / "cells" / "pirstandbyram.spice").read_text(), "pirstandbyram", MACRO_RULES))
    schedule = host.power_host()
    (folder / "power_vectors.sp").write_text(host.vector_file(schedule, "power bench host vectors"))

    includes = {"$ROOT/build/logic/sram_ctrl.spice": "sram_ctrl.spice",
                "$ROOT/cells/column.spice": None,
                "$ROOT/cells/pirstandbyram.spice": "pirstandbyram.spice",
                "$ROOT/benches/power_vectors.sp": "power_vectors.sp"}
    (folder / "blocks.sp").write_text(deck(header, ["cells.spice", "access_timing.spice"], includes))

    result = subprocess.run(["ngspice", "-b", "blocks.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "blocks.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise SplitError(f"ngspice exited {result.returncode}, see {folder / 'blocks.log'}")
    try:
        powers = parse_powers((folder / "blocks.txt").read_text())
    except OSError as error:
        raise SplitError(f"the split deck wrote no powers: {error}")

    vdd = vdd_of(header)
    errors, proven = macro_check.count_errors(schedule, macro_check.samples(folder / "q_samples.txt"), vdd)
    wrong = sum(errors.values()) + macro_check.scored_bits(schedule) - proven
    if wrong:
        raise SplitError(f"the split macro read back {wrong} wrong or unproven bits")
    return powers


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default=str(ROOT / "build" / "power_blocks"))
    parser.add_argument("--out", default=str(ROOT / "runs" / "power_blocks.csv"))
    args = parser.parse_args()
    build = Path(args.build)
    try:
        revision = commit()
        before = child_cpu()
        unsplit, reference = reference_run(args.corner, build / "reference")
        middle = child_cpu()
        powers = split_run(reference, build / "run")
        after = child_cpu()
        rows, failed = table(powers, unsplit)
    except (SplitError, macro_check.BenchError) as error:
        print(f"power_blocks: {error}", file=sys.stderr)
        return 1
    show(rows)
    print(f"CPU: reference {middle - before:.0f} s, split deck {after - middle:.0f} s")
    write_csv(args.out, rows, f"power bench at {args.corner}, commit {revision}, blocks behind {OHMS} ohm each")
    if failed:
        print("power_blocks: " + "; ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
