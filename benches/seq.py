import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "seq"
RTL = [ROOT / "rtl" / "sleep_seq.sv", ROOT / "rtl" / "sram_ctrl.sv"]
NETLIST = ROOT / "build" / "logic" / "sram_ctrl.v"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CELLS = [CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"]
TIMEOUT = 300  # s for one compile, run or netlist build

# Icarus drops the conditional edge paths of the kit's cell models, which all have zero delay.
KNOWN_SORRY = re.compile(r"sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.")

# testbench, figure it prints
TESTBENCHES = (("tb_seq", "seq.failures"), ("tb_reset", "seq.unknown_outputs"))


class BenchError(Exception):
    pass


def read_count(text, name):
    """The count of the one line 'NAME = N' in a testbench's output."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name)]
    if not lines:
        raise BenchError(f"no line {name} = N")
    if len(lines) > 1:
        raise BenchError(f"{name} is printed {len(lines)} times")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"cannot read {lines[0]!r}")
    return int(match.group(1))


def run(command, folder, log_name):
    """Run a command in folder and keep its output in the log of that name."""
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT} s") from None
    log = folder / log_name
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result


def simulate(folder, testbench, sources, name):
    folder.mkdir(parents=True, exist_ok=True)
    compiled = run(["iverilog", "-g2012", "-o", "sim.vvp", BENCHES / f"{testbench}.sv", *sources], folder,
                   "compile.log")
    unexpected = [line for line in compiled.stderr.splitlines()
                  if re.search(r"sorry|error", line, re.IGNORECASE) and not KNOWN_SORRY.search(line)]
    if unexpected:
        raise BenchError(f"iverilog: {unexpected[0]}")
    return read_count(run(["vvp", "-n", "sim.vvp"], folder, "run.log").stdout, name)


def gate_netlist(scratch):
    if not NETLIST.exists():
        scratch.mkdir(parents=True, exist_ok=True)
        run(["make", "logic"], ROOT, scratch / "make_logic.log")
    if not NETLIST.exists():
        raise BenchError(f"make logic left no {NETLIST.relative_to(ROOT)}")
    return NETLIST


def main():
    scratch = Path(os.environ["SIGNOFF_DIR"]) / "seq" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "seq"
    totals = {name: 0 for _, name in TESTBENCHES}
    try:
        for model in ("rtl", "gates"):
            # the RTL instantiates the kit's clock gate, so both runs take the cell models
            sources = [*RTL, *CELLS] if model == "rtl" else [gate_netlist(scratch), *CELLS]
            for testbench, name in TESTBENCHES:
                count = simulate(scratch / f"{model}_{testbench}", testbench, sources, name)
                print(f"seq: {model} {testbench}: {count}", file=sys.stderr)
                totals[name] += count
    except BenchError as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1
    # signoff adds the bench name to each figure
    for name, total in totals.items():
        print(f"{name.split('.', 1)[1]} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
