import math
import os
import queue
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "sense_deck.sp"
SEARCH_TEMPLATE = ROOT / "benches" / "sense_search.sp"
COLUMN = ROOT / "cells" / "column.spice"
AMPLIFIER = ROOT / "cells" / "sense_amp.spice"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The read deck (benches/sense_deck.sp, typed out by benches/host.py) reads row 6 and then row 5 one
# period later through the top level, and the second read is scored in two columns.
ROW = 5  # row of the scored read, every other row holds the complement
WORD = 0x5555  # data of row 5
COLUMNS = {True: 0, False: 1}  # scored column of a one and of a zero
CLOCK_EDGES = 2  # rising edges: the read of row 6, the scored read
READ_STEP = 20e-12  # s, the print step of the read
READ_MAX_STEP = 100e-9  # s, so the step follows the truncation error and the deck's time grid over the scored read
READ_STOP = 27e-9  # s, 6 ns past the scored edge, unless both scored Q have flipped before
SEARCH_STEP = 20e-12  # a 40 ps step moved the threshold by 4 to 8 mV
SEARCH_FIRE = 0.2e-9  # start of the sense enable ramp in a search run
SEARCH_SETTLE = 3.5e-9  # s, from the end of the ramp; near its threshold the latch takes 2 ns at ss_cold
SEARCH_SPAN = 0.150  # V either side of zero, 2.3 mV resolution; offsets reach 110 mV
SEARCH_STEPS = 8
SUPPLY_TOLERANCE = 1e-3  # V
# s, a guard against a session that hangs; the bench's minutes in signoff/pirstandbyram.toml bind first
COMMAND_TIMEOUT = 1800

SEARCH_VECTORS = ("v(vdd)", "v(sae)", "v(xcol.xsa.set_n)", "v(xcol.xsa.reset_n)")
HOLD_TOLERANCE = 0.01  # V from its held level at the start of the run
DRAWN = ("w", "l", "delvto", "factuo")  # what the kit's mismatch wrapper draws for each MOS
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FAILURE = re.compile(r"\berror\b|abort|too small|no such command|undefined|cannot|could not|"
                     r"unknown|fatal|not found|no circuit", re.IGNORECASE)


def column_vectors(column):
    """Vectors of one scored column in the schematic's names: its bitlines, output, latch and cells."""
    prefix = f"xdut.xcol{column}"
    return (f"v({prefix}.bl)", f"v({prefix}.blb)", f"v(q{column})", f"v({prefix}.xsa.set_n)",
            f"v({prefix}.xsa.reset_n)", f"v({prefix}.xc{ROW}.qb)", *(f"v({prefix}.xc{row}.q)" for row in range(16)))


VECTORS = ("v(vdd)", "v(clk)", "v(mark)", "v(xdut.sae)", *column_vectors(COLUMNS[True]),
           *column_vectors(COLUMNS[False]))


class BenchError(Exception):
    pass


class Balanced(BenchError):
    """The StrongARM was still between its rails at the end of a search run."""


def flat_names(text):
    """Inner nets of a column as the extracted netlist names them (xdut.xcol0.xc5.q becomes xdut.xcol0.xc5_q)."""
    return re.sub(r"\b((?:xdut\.)?xcol\d*)\.(x\w+)\.(\w+)", r"\1.\2_\3", text)


# WAVEFORMS

def read_wrdata(path, names=VECTORS):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")

    header = lines[0].split()
    missing = [name for name in ("time", *names) if name not in header]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number}: expected {len(header)} numbers, read {line.strip()!r}")
        rows.append(values)
    data = np.array(rows)

    if np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return {name: data[:, header.index(name)] for name in ("time", *names)}


def crossing(time, values, level, rising, after=None):
    """First time after `after` at which `values` passes `level` in the given direction, or None."""
    above = values >= level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    if after is not None:
        edges = edges[time[edges + 1] > after]
    if not edges.size:
        return None
    index = edges[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, values, instant):
    return float(np.interp(instant, time, values))


def check_supply(wave, vdd):
    supply = wave["v(vdd)"]
    if np.max(np.abs(supply - vdd)) > SUPPLY_TOLERANCE:
        raise BenchError(f"the simulated supply is {supply[0]:.4f} V, not the corner's {vdd:.4f} V")


# READ AND DECISION

def rising_edges(time, values, level):
    """Every time at which `values` passes `level` upwards."""
    above = values >= level
    edges = np.flatnonzero(~above[:-1] & above[1:])
    share = (level - values[edges]) / (values[edges + 1] - values[edges])
    return list(time[edges] + share * (time[edges + 1] - time[edges]))


def measure_read(wave, vdd, stored, column):
    """Split of one column at sense enable in the scored read, positive when it favours the stored value,
    the common mode of its bitlines and the enable's 20 to 80 % rise."""
    time, half = wave["time"], vdd / 2
    data = f"a {'one' if stored else 'zero'} in column {column}"
    check_supply(wave, vdd)

    edges = rising_edges(time, wave["v(clk)"], half)
    if len(edges) != CLOCK_EDGES:
        raise BenchError(f"the clock rose {len(edges)} times, not {CLOCK_EDGES}, in the read of {data}")
    first, scored = edges[-2:]
    if value_at(time, wave["v(mark)"], scored + 0.2e-9) < 0.5:
        raise BenchError(f"the mark was low after the scored edge at {scored * 1e9:.3f} ns")
    enable = wave["v(xdut.sae)"]
    previous = crossing(time, enable, half, rising=True, after=first)
    if previous is None or previous > scored or value_at(time, enable, scored) >= half:
        raise BenchError(f"sense enable did not fire and fall in the cycle before the read of {data}")
    fire = crossing(time, enable, half, rising=True, after=scored)
    if fire is None:
        raise BenchError(f"the read of {data} never fired sense enable")
    low = crossing(time, enable, 0.2 * vdd, rising=True, after=scored)
    high = crossing(time, enable, 0.8 * vdd, rising=True, after=scored)
    if high is None or not high > low:
        raise BenchError(f"sense enable never reached 80 % of the supply in the read of {data}")

    prefix = f"v(xdut.xcol{column}"
    line = value_at(time, wave[f"{prefix}.bl)"], fire)
    cell_line = value_at(time, wave[f"{prefix}.blb)"], fire)
    split = line - cell_line if stored else cell_line - line

    # The output latch starts at the scored data, the read of row 6 turns it over and the scored read
    # turns it back, so a right Q at the end proves that the scored read set it.
    output = wave[f"v(q{column})"]
    level, other = ("high", "low") if stored else ("low", "high")
    for name, instant, expected in (("started", time[0], level), ("was", scored, other), ("ended", time[-1], level)):
        value = value_at(time, output, instant)
        if not level_is(value, expected, vdd):
            if name != "ended":
                raise BenchError(f"Q{column} {name} at {value:.3f} V, not {expected}, "
                                 f"{'at the scored edge' if name == 'was' else 'at the start'} of the read of {data}")
            after = time >= fire
            lowest = [wave[f"{prefix}.xsa.{node})"][after].min() for node in ("set_n", "reset_n")]
            raise BenchError(f"Q{column} ended at {value:.3f} V, not {expected}, in the read of {data} "
                             f"(split at sense enable {1e3 * split:+.1f} mV, then SET_N fell to "
                             f"{lowest[0]:.3f} V and RESET_N to {lowest[1]:.3f} V)")
    return {"split": split, "common_mode": (line + cell_line) / 2, "rise": float(high - low)}


def check_stored(wave, vdd, stored, column):
    """Cell data of one column at the start, row 5 at `stored` and every other row at its complement."""
    data = f"a {'one' if stored else 'zero'} in column {column}"
    if (WORD >> column) & 1 != stored:
        raise BenchError(f"row {ROW} of the deck holds {WORD:04X}, not {data}")
    prefix = f"v(xdut.xcol{column}"
    expected = {f"{prefix}.xc{ROW}.qb)": (1 - stored) * vdd}
    expected.update({f"{prefix}.xc{row}.q)": (stored if row == ROW else 1 - stored) * vdd for row in range(16)})
    for name, level in expected.items():
        start = wave[name][0]
        if abs(start - level) > HOLD_TOLERANCE:
            raise BenchError(f"{name} started at {start:.3f} V, not {level:.3f} V, in the read of {data}")


def level_is(value, level, vdd):
    return value > 0.8 * vdd if level == "high" else value < 0.2 * vdd


def decision(wave, vdd):
    """True when the sense amplifier decided a one (SET_N low), from a search run."""
    time, half = wave["time"], vdd / 2
    check_supply(wave, vdd)
    if crossing(time, wave["v(sae)"], half, rising=True) is None:
        raise BenchError("sense enable never rose in a search run")

    # the latch outputs are read at the end, while sense enable is still high
    set_low = level_is(wave["v(xcol.xsa.set_n)"][-1], "low", vdd)
    set_high = level_is(wave["v(xcol.xsa.set_n)"][-1], "high", vdd)
    reset_low = level_is(wave["v(xcol.xsa.reset_n)"][-1], "low", vdd)
    reset_high = level_is(wave["v(xcol.xsa.reset_n)"][-1], "high", vdd)
    if not (set_low or set_high or reset_low or reset_high):
        raise Balanced("the sense amplifier did not resolve in a search run")
    if not ((set_low and reset_high) or (set_high and reset_low)):
        raise BenchError(f"the sense amplifier ended with SET_N at {wave['v(xcol.xsa.set_n)'][-1]:.3f} V and "
                         f"RESET_N at {wave['v(xcol.xsa.reset_n)'][-1]:.3f} V in a search run")

    # Near its threshold the StrongARM resolves late, and the output latch can still lag it when the run
    # ends (seen at ss_cold), so the decision is the StrongARM's own. Reads check Q.
    return bool(set_low)


# SEARCH

def bisect(decide, low, high, steps):
    """Input at which decide() turns from False to True, halving [low, high] `steps` times."""
    below, above = low, high
    seen_below = seen_above = False
    for _ in range(steps):
        middle = (below + above) / 2
        # A latch still balanced 3.5 ns after the enable sits on its threshold, closer than any later step.
        try:
            one = decide(middle)
        except Balanced:
            return middle
        if one:
            above, seen_above = middle, True
        else:
            below, seen_below = middle, True

    # An end of the range that was never simulated is checked once, so a threshold outside the
    # range fails instead of reading as the end itself.
    if not seen_above and not decide(high):
        raise BenchError(f"Q never flipped to one below {1e3 * high:+.0f} mV")
    if not seen_below and decide(low):
        raise BenchError(f"Q never flipped to zero above {1e3 * low:+.0f} mV")
    return (below + above) / 2


def margins(split_one, split_zero, offset_one, offset_zero):
    return split_one - offset_one, split_zero + offset_zero


# NGSPICE

class Ngspice:
    def __init__(self, deck, folder, log, probe=str):
        self.probe = probe  # bench name of a vector to the name it has in the simulated netlist
        self.folder = Path(folder)
        self.log = open(log, "w")
        self.count, self.ended = 0, False
        try:
            self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, bufsize=1)
        except OSError as error:
            self.log.close()
            raise BenchError(f"cannot start ngspice: {error.strerror}") from None
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def run(self, *commands, timeout=COMMAND_TIMEOUT):
        self.count += 1
        mark = f"sense_done_{self.count}"
        if self.ended:
            raise BenchError(f"ngspice stopped before {commands[0]!r}")
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {mark}\n")
            self.process.stdin.flush()
        except OSError:
            raise BenchError(f"ngspice stopped before {commands[0]!r}") from None

        output, deadline = [], time.monotonic() + timeout
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0.001))
            except queue.Empty:
                raise BenchError(f"ngspice took over {timeout} s on {commands[0]!r}") from None
            if line is None:
                self.ended = True
                said = [text.strip() for text in output if FAILURE.search(text)] or ["no message"]
                raise BenchError(f"ngspice stopped during {commands[0]!r}: {said[0]}")
            self.log.write(line + "\n")
            if line.strip() == mark:
                break
            output.append(line)

        failures = [line.strip() for line in output if FAILURE.search(line) and not line.startswith("ngspice ")]
        if failures:
            raise BenchError(f"ngspice failed on {commands[0]!r}: {failures[0]}")
        return output

    def transient(self, step, stop, name, vectors=VECTORS, until=None, max_step=None):
        """Waveforms of a transient to `stop`, or to the first point at which the condition `until` holds."""
        path = self.folder / name
        path.unlink(missing_ok=True)
        step, stop = f"{step:.4g}", f"{stop:.4g}"
        if until:
            self.run("delete all", f"stop when {until}")
        output = self.run(f"tran {step} {stop}" + (f" 0 {max_step:.4g}" if max_step else ""))
        met = any("condition met" in line for line in output)
        if until:
            self.run("delete all")
        self.run(f"wrdata {name} {' '.join(self.probe(vector) for vector in vectors)}")
        simulated = read_wrdata(path, names=[self.probe(vector) for vector in vectors])
        wave = {vector: simulated[self.probe(vector)] for vector in ("time", *vectors)}
        if wave["time"][-1] < float(stop) * (1 - 1e-6) and not (until and met):
            raise BenchError(f"the transient for {name} stopped at {wave['time'][-1]:.4g} s")
        return wave

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        self.log.close()


# NETLISTS

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """Devices of each subcircuit as (name, nodes, model, parameters), with ports."""
    cells, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = cells[fields[1].lower()] = {"ports": [port.upper() for port in fields[2:]], "devices": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            positional = [field for field in fields[1:] if "=" not in field]
            parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
            current["devices"].append((fields[0], [node.upper() for node in positional[:-1]],
                                       positional[-1].lower(), parameters))
    return cells


# SEARCH CIRCUIT

def column_body(text):
    """Ports and element lines, split into fields, of the column subcircuit of a netlist."""
    body, ports = [], None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == "column":
                ports = fields[2:]
        elif keyword == ".ends":
            return ports, body
        else:
            body.append(fields)
    raise BenchError("the netlist holds no complete column subcircuit")


def extracted_amplifier(text):
    """Subcircuit sense_column holding the extracted column's sense amplifier devices and every
    capacitor on their nets, with the devices' instance paths and models."""
    ports, body = column_body(text)
    devices, lines, kept = [], [], set()
    for fields in body:
        if not fields[0].lower().startswith("x"):
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        nodes, model = positional[:-1], positional[-1].lower()
        if not any(node.lower().startswith("xsa_") for node in nodes):
            continue
        if not model.endswith(("_nmos", "_pmos")) or len(nodes) != 4:
            raise BenchError(f"sense amplifier device {fields[0]} is not a four-terminal kit MOS")
        devices.append((fields[0].lower(), model))
        lines.append(" ".join(fields))
        kept.update(node.lower() for node in nodes)
    if not devices:
        raise BenchError("the extracted column holds no device on a sense amplifier net (xsa_*)")

    kept |= {"bl", "blb"}
    outer = [port for port in ports if port.lower() in kept]
    inner = {node for node in kept if node.startswith("xsa_")} | {"bl", "blb"}
    stray = kept - inner - {port.lower() for port in outer}
    if stray:
        raise BenchError(f"the sense amplifier reaches nets {', '.join(sorted(stray))} that the search does not drive")
    if sorted(port.upper() for port in outer) != ["Q", "SAE", "VDD", "VSS"]:
        raise BenchError(f"the sense amplifier reaches column ports {', '.join(outer)}, not SAE, Q, VDD and VSS")

    # A capacitor to a net that the search leaves out goes to VSS instead, since none of those nets
    # moves while the bitlines are held.
    for fields in body:
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise BenchError(f"capacitor {fields[0]} of the column is garbled")
        ends = [node if node.lower() in kept else "VSS" for node in fields[1:3]]
        if ends[0] != "VSS" or ends[1] != "VSS":
            lines.append(" ".join([fields[0], *ends, *fields[3:]]))

    subcircuit = "\n".join([f".subckt sense_column {' '.join(outer)}", *lines, ".ends"])
    return subcircuit, [port.upper() for port in outer], devices


def schematic_amplifier():
    cells = read_subcircuits(AMPLIFIER.read_text())
    if "sense_amp" not in cells:
        raise BenchError(f"{AMPLIFIER} holds no subcircuit sense_amp")
    devices = [(f"xsa.{name}".lower(), model) for name, _, model, _ in cells["sense_amp"]["devices"]]
    subcircuit = "\n".join([f".include {AMPLIFIER}", ".subckt sense_column SAE Q VDD VSS",
                            "XSA bl blb SAE Q VDD VSS sense_amp", ".ends"])
    return subcircuit, ["SAE", "Q", "VDD", "VSS"], devices


def drawn_names(instance, devices):
    """Mismatch parameters of the amplifier's devices under a column instance (xcol, xdut.xcol0)."""
    return [f"@n.{instance}.{path}.n{model}[{parameter}]" for path, model in devices for parameter in DRAWN]


def read_drawn(spice, instance, devices):
    """Mismatch draw of the devices under `instance` as ngspice holds it, in the order of drawn_names."""
    names = drawn_names(instance, devices)
    values = {}
    for start in range(0, len(names), 8):
        for line in spice.run("print " + " ".join(names[start:start + 8])):
            match = re.fullmatch(r"\s*(@\S+)\s*=\s*(\S+)\s*", line)
            if match:
                try:
                    values[match[1].lower()] = float(match[2])
                except ValueError:
                    raise BenchError(f"ngspice printed {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no value of {missing[0]}")
    return [values[name] for name in names]


def write_drawn(spice, instance, devices, drawn):
    """Gives the search's devices under `instance` a draw read from the read deck, and reads it back."""
    names = drawn_names(instance, devices)
    spice.run(*(f"alter {name} = {value:.12g}" for name, value in zip(names, drawn, strict=True)))
    held = read_drawn(spice, instance, devices)
    for name, value, kept in zip(names, drawn, held):
        if not math.isclose(kept, value, rel_tol=1e-7, abs_tol=1e-15):
            raise BenchError(f"{name} is {kept:.6g} in the search, not {value:.6g} as in the read")


# BENCH

def settings(environment):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {environment['SIGNOFF_VDD']!r}, not a number") from None
    if not 0.5 < vdd < 2.0:
        raise BenchError(f"SIGNOFF_VDD is {vdd} V")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environment[name]).is_file():
            raise BenchError(f"{name} names {environment[name]}, which does not exist")
    return Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], vdd


def write_deck(folder, header, netlist):
    """The read deck with the kit's header, the blocks' netlist and the kit's cells filled in."""
    deck = TEMPLATE.read_text()
    cells = read_subcircuits(Path(netlist).read_text())
    # the drawn column comes extracted in the netlist; until then its schematic level is included
    extracted = "column" in cells
    if not STDCELL.is_file():
        raise BenchError(f"the kit's standard cells are missing: {STDCELL}")
    deck = deck.replace(".include @NETLIST@", f".include {netlist}" + ("" if extracted else f"\n.include {COLUMN}"))
    for token, text in (("@HEADER@", header), ("@STDCELL@", STDCELL), ("$ROOT", ROOT)):
        deck = deck.replace(token, str(text))
    path = folder / "sense.sp"
    path.write_text(flat_names(deck) if extracted else deck)
    return path, (flat_names if extracted else str)


def write_search_deck(folder, header, netlist):
    text = Path(netlist).read_text()
    extracted = "column" in read_subcircuits(text)
    subcircuit, ports, devices = extracted_amplifier(text) if extracted else schematic_amplifier()
    instance = " ".join(["XCOL", *("0" if port == "VSS" else port for port in ports), "sense_column"])
    deck = SEARCH_TEMPLATE.read_text()
    for token, value in (("@HEADER@", header), ("@AMPLIFIER@", subcircuit), ("@INSTANCE@", instance)):
        deck = deck.replace(token, str(value))
    path = folder / "sense_search.sp"
    path.write_text(flat_names(deck) if extracted else deck)
    return path, devices


def search_offset(spice, vdd, read):
    """Input v(BL) - v(BLB) at which the column's own sense amplifier turns from zero to one."""
    # The bitlines are held at the read's common mode and the enable ramps at the read's slope. The
    # output latch keeps the state that the read started from.
    ramp = read["rise"] / 0.6  # full swing at the 20 to 80 % slope
    spice.run(f"alter @vfsae[pwl] = [ 0 0 {SEARCH_FIRE:.4g} 0 {SEARCH_FIRE + ramp:.4g} {vdd} 1 {vdd} ]")
    stop = SEARCH_FIRE + ramp + SEARCH_SETTLE

    def decide(difference):
        spice.run(f"alter vfbl dc = {read['common_mode'] + difference / 2:.7f}",
                  f"alter vfblb dc = {read['common_mode'] - difference / 2:.7f}")
        return decision(spice.transient(SEARCH_STEP, stop, "search.txt", SEARCH_VECTORS), vdd)

    return bisect(decide, -SEARCH_SPAN, SEARCH_SPAN, SEARCH_STEPS)


def read_both(spice, vdd):
    """The whole-macro read, checked and measured in the column of a one and of a zero."""
    # The run stops once both scored Q have passed 90 % of their swing after the scored edge, since the
    # rest of the cycle costs steps and changes neither the split nor Q.
    until = (f"v(mark) > 0.5 when v(q{COLUMNS[True]}) > {0.9 * vdd:.4g} "
             f"when v(q{COLUMNS[False]}) < {0.1 * vdd:.4g}")
    wave = spice.transient(READ_STEP, READ_STOP, "read.txt", VECTORS, until=until, max_step=READ_MAX_STEP)
    reads = {}
    for stored, column in COLUMNS.items():
        check_stored(wave, vdd, stored, column)
        reads[stored] = measure_read(wave, vdd, stored, column)
    return reads


def simulate(folder, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    deck, probe = write_deck(folder, header, netlist)
    search_deck, devices = write_search_deck(folder, header, netlist)
    start = ("set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=8")

    # READ
    spice = Ngspice(deck, folder, folder / "ngspice.log", probe)
    try:
        spice.run(*start)
        reads = read_both(spice, vdd)
        drawn = {stored: read_drawn(spice, f"xdut.xcol{column}", devices) for stored, column in COLUMNS.items()}
    finally:
        spice.close()

    # OFFSET SEARCH
    # The search deck holds one amplifier alone, so its own draw of mismatch differs from the read's.
    # The draw of the scored column's amplifier is written over it and read back before each search,
    # since reset undoes alter.
    spice = Ngspice(search_deck, folder, folder / "search.log", probe)
    offsets = {}
    try:
        spice.run(*start)
        for stored in (True, False):
            if not stored:
                spice.run("alterparam stored=0", "reset")
            write_drawn(spice, "xcol", devices, drawn[stored])
            offsets[stored] = search_offset(spice, vdd, reads[stored])
    finally:
        spice.close()

    margin_one, margin_zero = margins(reads[True]["split"], reads[False]["split"], offsets[True], offsets[False])
    return [("margin_one_mv", margin_one), ("margin_zero_mv", margin_zero),
            ("split_one_mv", reads[True]["split"]), ("split_zero_mv", reads[False]["split"]),
            ("offset_one_mv", offsets[True]), ("offset_zero_mv", offsets[False])]


def main():
    try:
        figures = simulate(*settings(os.environ))
    except BenchError as error:
        print(f"sense: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {1e3 * value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
