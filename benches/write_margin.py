"""Wordline write margin of one cell: supply less the lowest wordline level that still writes."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sense import BenchError, Ngspice, bisect, read_subcircuits, settings  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "write_margin_deck.sp"
BITCELL = ROOT / "cells" / "bitcell.spice"

STEP = 10e-12  # s
STOP = 8e-9
SAMPLE = 7.9e-9  # s, after WLB has closed the loop again
SEARCH_TOP = 1.5  # highest wordline level tried, in supplies
SEARCH_STEPS = 10
LEVEL = re.compile(r"^(q|qb)_end\s*=\s*([-+0-9.eE]+)")


def written(output, data, vdd):
    """True when the cell holds `data` at the end of the run, from the 'q_end' and 'qb_end' lines."""
    levels = {}
    for line in output:
        match = LEVEL.match(line.strip())
        if match:
            levels[match.group(1)] = float(match.group(2))
    if sorted(levels) != ["q", "qb"]:
        raise BenchError(f"the run printed no storage levels: {' | '.join(output[-3:])}")
    high, low = max(levels.values()), min(levels.values())
    if high - low < vdd / 2:
        raise BenchError(f"the cell ended between states (Q {levels['q']:.3f} V, QB {levels['qb']:.3f} V)")
    return (levels["q"] > levels["qb"]) == bool(data)


def write_deck(folder, header, netlist):
    deck = TEMPLATE.read_text()

    # once the column is drawn the netlist holds it extracted, and the cell comes from its schematic
    cell = "" if "bitcell" in read_subcircuits(Path(netlist).read_text()) else f".include {BITCELL}"
    for token, text in (("@HEADER@", header), ("@NETLIST@", netlist), ("@BITCELL@", cell)):
        deck = deck.replace(token, str(text))
    path = folder / "write_margin.sp"
    path.write_text(deck)
    return path


def lowest_level(spice, data, vdd):
    """Lowest wordline level, in volts, at which a 5 ns pulse writes `data`."""
    def decide(level):
        spice.run(f"alterparam data={data}", f"alterparam level={level:.6f}", "reset")
        spice.run(f"tran {STEP:.4g} {STOP:.4g}")
        output = spice.run(f"meas tran q_end find v(xc.q) at={SAMPLE:.4g}",
                           f"meas tran qb_end find v(xc.qb) at={SAMPLE:.4g}")
        return written(output, data, vdd)

    # a cell that no level writes reads the top of the search, a margin below zero
    if not decide(SEARCH_TOP * vdd):
        return SEARCH_TOP * vdd
    return bisect(decide, 0.0, SEARCH_TOP * vdd, SEARCH_STEPS)


def simulate(folder, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    spice = Ngspice(write_deck(folder, header, netlist), folder, folder / "ngspice.log")
    try:
        spice.run("set num_threads=1")
        zero = lowest_level(spice, 0, vdd)
        one = lowest_level(spice, 1, vdd)
    finally:
        spice.close()
    return [("write_margin_zero_mv", vdd - zero), ("write_margin_one_mv", vdd - one),
            ("write_level_zero_mv", zero), ("write_level_one_mv", one)]


def main():
    try:
        figures = simulate(*settings(os.environ))
    except BenchError as error:
        print(f"write_margin: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {1e3 * value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
