#!/usr/bin/env python3
"""The clock held high for 1 us after a read: the wordlines close, Q holds and the next reads are right."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import host  # noqa: E402

HIGH_S = 1e-6               # clock high phase after the read
HELD, OTHER = 5, 6          # rows read
DECK = ROOT / "benches" / "dr8.sp"
VECTORS = ROOT / "benches" / "dr8_vectors.sp"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


def schedule():
    bench = host.Host()
    bench.reset()
    bench.step("a checkerboard word and its inverse")
    bench.write(HELD, 0x5555)
    bench.write(OTHER, 0xAAAA)
    bench.step("read, then the clock held high for 1 us")
    bench.read(HELD, 0x5555, "held")
    bench.marks["high_from"] = bench.time - host.PERIOD / 2
    bench.time += HIGH_S
    bench.marks["high_to"] = bench.time
    bench.step("the other word, then the held row again")
    bench.read(OTHER, 0xAAAA, "next")
    bench.read(HELD, 0x5555, "again")
    bench.cycle()
    return bench


def clock(cycles):
    """Each cycle's clock falls when the next cycle starts, so a gap after a cycle stretches its high phase."""
    points = [(0.0, "0")]
    for cycle, following in zip(cycles, cycles[1:] + [None]):
        rise = cycle.start + host.PERIOD / 2
        fall = following.start if following else cycle.start + host.PERIOD
        points += [(rise, "0"), (rise + host.EDGE, "{vdd}"), (fall, "{vdd}"), (fall + host.EDGE, "0")]
    return points


def vectors(bench):
    lines = ["* clock held high after a read", host.NOTE, "", "* SOURCES"]
    lines += host.pwl(clock(bench.cycles), "SCLK", "CLK_S")
    picks = {"RST_N": lambda c: c.rst_n, "CE": lambda c: c.ce, "WE": lambda c: c.we, "SLEEP": lambda c: c.sleep}
    picks.update({f"A{bit}": lambda c, bit=bit: (c.address >> bit) & 1 for bit in range(4)})
    picks.update({f"D{bit}": lambda c, bit=bit: (c.data >> bit) & 1 for bit in range(host.BITS)})
    for name in host.INPUTS:
        lines += host.pwl(host.levels(bench.cycles, picks[name]), f"S{name}", f"{name}_S")
    return "\n".join(lines) + "\n"


def deck(bench):
    start, stop = bench.marks["high_from"] + 6e-9, bench.marks["high_to"] - 1e-9
    lines = host.macro(bench, "clock held high for 1 us after a read, whole macro", VECTORS.name)
    saves = host.QSAVES + ["v(clk)", "v(vdd)", f"v(xdut.wlb{HELD})"]
    saves += [f"v(xdut.{line}{row})" for row in range(host.WORDS) for line in ("wl", "wwl")]
    saves += [f"v(xdut.xcol{bit}.xc{HELD}_q)" for bit in range(host.BITS)]
    lines += host.simulate(bench, saves)
    lines += ["", "* HIGH PHASE AFTER THE READ",
              "let wordline_peak = 0",
              f"foreach row {' '.join(str(row) for row in range(host.WORDS))}"]
    for line in ("wl", "wwl"):
        lines += ["  let peak = 1",
                  f"  meas tran peak max v(xdut.{line}{{$row}}) from={host.ns(start)} to={host.ns(stop)}",
                  "  " + host.larger("wordline_peak", "peak")]
    lines += ["end",
              "let wlb_low = -1",
              f"meas tran wlb_low min v(xdut.wlb{HELD}) from={host.ns(start)} to={host.ns(stop)}",
              "let drift = 0",
              "let q_drift = 0",
              f"foreach bit {host.bit_list((1 << host.BITS) - 1)}",
              "  let first = -1",
              "  let last = -1",
              f"  meas tran first find v(xdut.xcol{{$bit}}.xc{HELD}_q) at={host.ns(start)}",
              f"  meas tran last find v(xdut.xcol{{$bit}}.xc{HELD}_q) at={host.ns(stop)}",
              "  let change = abs(last - first)",
              "  " + host.larger("drift", "change"),
              f"  meas tran first find v(q{{$bit}}) at={host.ns(start)}",
              f"  meas tran last find v(q{{$bit}}) at={host.ns(stop)}",
              "  let change = abs(last - first)",
              "  " + host.larger("q_drift", "change"),
              "end",
              "let storage_drift_mv = drift * 1000",
              "let q_drift_mv = q_drift * 1000",
              'echo "wordline_peak_v = $&wordline_peak"',
              'echo "wlb_lowest_v = $&wlb_low"',
              'echo "storage_drift_mv = $&storage_drift_mv"',
              'echo "q_drift_mv = $&q_drift_mv"']
    for read in bench.reads():
        lines += [f"foreach bit {host.bit_list((1 << host.BITS) - 1)}",
                  "  let level = -1",
                  f"  meas tran level find v(q{{$bit}}) at={host.ns(read.sample)}",
                  f'  echo "{read.name}_q$bit = $&level"',
                  "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def judge(output, bench, vdd):
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    errors = 0
    for read in bench.reads():
        for bit in range(host.BITS):
            level = values.get(f"{read.name}_q{bit}")
            want = (read.expected >> bit) & 1
            if level is None or not (level > 0.7 * vdd if want else level < 0.3 * vdd):
                errors += 1
    names = ("wordline_peak_v", "wlb_lowest_v", "storage_drift_mv", "q_drift_mv")
    result = {name: values[name] for name in names if name in values}
    result["read_errors"] = errors
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--write-only", action="store_true")
    args = parser.parse_args()
    bench = schedule()
    note = "* Generated by tools/dr8.py, edit the generator instead"
    VECTORS.write_text(vectors(bench).replace(host.NOTE, note))
    DECK.write_text(deck(bench).replace(host.NOTE, note))
    if args.write_only:
        return 0

    # a configuration of its own, so the recorded run stays out of CI
    config = ROOT / "build" / "dr8.toml"
    text = (ROOT / "signoff" / "pirstandbyram.toml").read_text()
    config.write_text(text + '\n[[bench]]\nname = "dr8"\ndeck = "benches/dr8.sp"\n')
    out = ROOT / "build" / "sim" / "dr8"
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "dr8", "--corner", args.corner,
                             "-j", "1", "--out", str(out.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    log = out / "spec" / "dr8" / args.corner / "run.log"
    if result.returncode or not log.is_file():
        print(result.stdout + result.stderr, file=sys.stderr)
        return 1
    vdd = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32, "sf_cold": 1.08, "fs_hot": 1.08}[args.corner]
    figures = judge(log.read_text(), bench, vdd)
    for name, value in figures.items():
        print(f"dr8.{name} = {value:g}")
    return 0 if len(figures) == 5 else 1


if __name__ == "__main__":
    sys.exit(main())
