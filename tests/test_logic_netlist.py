import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS = KIT / "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = KIT / "libs.tech/ngspice/osdi/psp103.osdi"
NETLIST = ROOT / "build/logic/sram_ctrl.spice"
STUBS = ROOT / "tools/kit_stubs.py"
ROUTE = ROOT / "tools/gate_spice.tcl"

VDD = 1.2
PERIOD = 20.0
EDGE = 0.1

PORTS = (["CLK", "RST_N", "CE", "WE"] + [f"A{bit}" for bit in range(4)]
         + [f"D{bit}" for bit in range(16)] + ["SLEEP"] + [f"A_Q{bit}" for bit in range(4)]
         + [f"D_Q{bit}" for bit in range(16)] + ["WE_Q", "GO", "SLP", "SLP_N", "READY", "VDD", "VSS"])

spec = importlib.util.spec_from_file_location("kit_stubs", STUBS)
kit_stubs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_stubs)


# HELPERS

def run_ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=100)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    assert result.returncode == 0, log[-3000:]
    return log


def measurements(log, names):
    """Values of the named .meas results, each of which must appear exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, flags=re.M | re.I)
        if len(found) != 1:
            raise ValueError(f"measurement {name} found {len(found)} times")
        values[name] = float(found[0])
    return values


def level(voltage):
    if voltage > 0.8 * VDD:
        return 1
    if voltage < 0.2 * VDD:
        return 0
    raise ValueError(f"{voltage:.3f} V is neither 0 nor 1")


def pwl(node, initial, changes):
    """PWL source from an initial level and (time_ns, level) changes with 100 ps edges."""
    points = [f"0 {initial * VDD:g}"]
    current = initial
    for time, value in changes:
        points.append(f"{time:g}n {current * VDD:g}")
        points.append(f"{time + EDGE:g}n {value * VDD:g}")
        current = value
    return f"V{node} {node} 0 PWL({' '.join(points)})"


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def find_flop(netlist_text):
    """The flip-flop instance that registers A0 into A_Q0, with its cell."""
    for line in netlist_text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "A_Q0" in fields[1:-1]:
            assert re.fullmatch(r"sg13g2_df\w+", fields[-1]), line
            return line, fields[-1]
    raise AssertionError("no flip-flop drives A_Q0")


@pytest.fixture(scope="module")
def netlist():
    result = subprocess.run(["make", "-f", "rtl/logic.mk", "logic"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return NETLIST.read_text()


# SYNTHESISED NETLIST

def test_netlist_ports_and_cells(netlist):
    subckt = re.search(r"^\.subckt sram_ctrl (.*?)\n(?!\+)", netlist, flags=re.M | re.S | re.I)
    assert subckt.group(1).replace("\n+", " ").split() == PORTS

    kit = kit_stubs.read_cells(STDCELL_SPICE.read_text())
    instances = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    cells = [fields[-1] for fields in instances]
    assert cells.count("sg13g2_dfrbpq_1") + cells.count("sg13g2_dfrbp_1") == 25
    assert [cell for cell in cells if "lgcp" in cell] == ["sg13g2_lgcp_1"] * 2
    for fields in instances:
        assert len(fields) == len(kit[fields[-1]]) + 2
        assert fields[-3:-1] == ["VDD", "VSS"]
        assert not re.search(r"sdf|dl|sighold|fill|decap|slgcp", fields[-1])
    assert ".include" not in netlist.lower()

    # cells only, no 0 V jumpers that write_spice puts between aliased nets
    body = [line for line in netlist.splitlines() if line and not line.startswith("*")]
    assert all(line.upper().startswith(("X", ".SUBCKT", ".ENDS")) for line in body), body


def pin_nets(netlist_text):
    """(cell, {pin: net}) of every instance, with pins in the kit's order."""
    kit = kit_stubs.read_cells(STDCELL_SPICE.read_text())
    found = []
    for line in netlist_text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found.append((fields[-1], dict(zip(kit[fields[-1]], fields[1:-1], strict=True))))
    return found


def test_data_clock_gate(netlist):
    cells = pin_nets(netlist)
    gates = [pins for cell, pins in cells if cell == "sg13g2_lgcp_1" and pins["CLK"] == "CLK"]
    assert len(gates) == 1
    gate = gates[0]
    assert gate["GATE"] not in PORTS and gate["GCLK"] not in PORTS

    # the gated clock reaches the data registers and no other pin
    loads = [(cell, pin, pins) for cell, pins in cells for pin, net in pins.items()
             if net == gate["GCLK"] and pins is not gate]
    assert all(cell.startswith("sg13g2_df") and pin == "CLK" for cell, pin, _ in loads), loads
    assert sorted(pins["Q"] for _, _, pins in loads) == sorted(f"D_Q{bit}" for bit in range(16))

    # address, WE_Q and GO take every rising edge
    for output in ["GO", "WE_Q"] + [f"A_Q{bit}" for bit in range(4)]:
        flops = [pins for cell, pins in cells if cell.startswith("sg13g2_df") and pins["Q"] == output]
        assert len(flops) == 1 and flops[0]["CLK"] == "CLK", output


def test_sequencer_clock_gate(netlist):
    cells = pin_nets(netlist)
    gates = [pins for cell, pins in cells if cell == "sg13g2_lgcp_1" and pins["CLK"] != "CLK"]
    assert len(gates) == 1
    gate = gates[0]
    assert gate["GATE"] not in PORTS and gate["GCLK"] not in PORTS

    # the gate's clock is CLK inverted, so its output rises at the falling edges
    inverters = [pins for cell, pins in cells if cell == "sg13g2_inv_1" and pins["Y"] == gate["CLK"]]
    assert len(inverters) == 1 and inverters[0]["A"] == "CLK"

    # it clocks the three sequencer registers, READY among them, and nothing else
    loads = [(cell, pin, pins) for cell, pins in cells for pin, net in pins.items()
             if net == gate["GCLK"] and pins is not gate]
    assert len(loads) == 3 and all(cell.startswith("sg13g2_df") and pin == "CLK" for cell, pin, _ in loads), loads
    assert "READY" in [pins["Q"] for _, _, pins in loads]


def test_flop_toggles(netlist, tmp_path):
    line, cell = find_flop(netlist)
    pins = kit_stubs.read_cells(STDCELL_SPICE.read_text())[cell]
    nodes = line.split()[1:-1]
    roles = {"A_Q0": "Q", "CLK": "CLK", "A0": "D", "RST_N": "RESET_B", "VDD": "VDD", "VSS": "VSS"}
    wrapper = [roles.get(net, "Q_N") for net in nodes]
    assert sorted(wrapper) == sorted(pins), (wrapper, pins)

    # feedback from Q_N, or from an inverter where the cell has none
    bench_nodes = {"Q": "q", "CLK": "clk", "D": "d", "RESET_B": "rst_n", "VDD": "vdd", "VSS": "0", "Q_N": "d"}
    feedback = "" if "Q_N" in pins else "Xinv d q vdd 0 sg13g2_inv_1\n"

    rising = [10 + PERIOD * index for index in range(6)]
    clock = []
    for time in rising:
        clock += [(time, 1), (time + PERIOD / 2, 0)]
    samples = {"q_reset": (8, 0)}
    for index, time in enumerate(rising, start=1):
        samples[f"q_high{index}"] = (time + 5, index % 2)
        samples[f"q_low{index}"] = (time + 15, index % 2)

    deck = "\n".join([
        "flip-flop toggle",
        f".lib {MODELS} mos_tt",
        f".include {STDCELL_SPICE}",
        f".subckt dut {' '.join(nodes)}",
        line,
        ".ends dut",
        "Xdut " + " ".join(bench_nodes[role] for role in wrapper) + " dut",
        feedback,
        f"Vdd vdd 0 {VDD}",
        pwl("rst_n", 0, [(3, 1)]),
        pwl("clk", 0, clock),
        ".tran 0.5n 130n",
        *(f".meas tran {name} find v(q) at={time:g}n" for name, (time, _) in samples.items()),
        ".meas tran clk_to_q trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1",
        ".end",
    ])
    values = measurements(run_ngspice(tmp_path, deck), [*samples, "clk_to_q"])

    assert {name: level(values[name]) for name in samples} == {name: want for name, (_, want) in samples.items()}
    assert 20e-12 < values["clk_to_q"] < 1e-9


def sequence_deck(netlist_path):
    # clock stopped low from F1 until the rising edge before W0
    rising = [10, 30, 50, 70, 90, 110, 190, 210, 230, 250]
    clock = []
    for time in rising:
        clock += [(time, 1), (time + PERIOD / 2, 0)]

    write_address, write_data = 0b0101, 0xA5A5
    read_address, read_data = 0b1010, 0x5A5A
    inputs = {
        "CLK": (0, clock),
        "RST_N": (0, [(25, 1)]),
        "CE": (0, [(25, 1), (85, 0), (105, 1), (245, 0)]),
        "WE": (0, [(25, 1), (65, 0)]),
        "SLEEP": (0, [(95, 1), (150, 0)]),
    }
    for bit, (first, second) in enumerate(zip(bits(write_address, 4), bits(read_address, 4))):
        inputs[f"A{bit}"] = (0, [(25, first), (65, second)])
    for bit, (first, second) in enumerate(zip(bits(write_data, 16), bits(read_data, 16))):
        inputs[f"D{bit}"] = (0, [(25, first), (65, second)])

    # (time_ns, expected levels), with edge pairs 1 ns before and 3 ns after
    checks = [
        (15, {"GO": 0, "READY": 0, "SLP": 0, "SLP_N": 1, "WE_Q": 0, "A_Q0": 0, "D_Q0": 0}),
        (35, {"GO": 0, "READY": 0, "SLP": 0, "SLP_N": 1}),
        (39, {"READY": 0}),
        (43, {"READY": 1, "GO": 0, "SLP": 0, "SLP_N": 1}),
        (55, {"GO": 1, "WE_Q": 1}),
        (75, {"GO": 1, "WE_Q": 0}),
        (95, {"GO": 0, "READY": 1}),
        (99, {"READY": 1, "SLP": 0, "SLP_N": 1}),
        (103, {"READY": 0, "SLP": 0, "SLP_N": 1}),
        (115, {"GO": 0, "READY": 0}),
        (119, {"SLP": 0, "SLP_N": 1}),
        (123, {"SLP": 1, "SLP_N": 0, "READY": 0}),
        (180, {"SLP": 1, "SLP_N": 0, "READY": 0, "GO": 0}),
        (195, {"GO": 0, "SLP": 1, "SLP_N": 0}),
        (199, {"SLP": 1, "SLP_N": 0, "READY": 0}),
        (203, {"SLP": 0, "SLP_N": 1, "READY": 0}),
        (215, {"GO": 0, "READY": 0}),
        (219, {"READY": 0}),
        (223, {"READY": 1, "SLP": 0, "SLP_N": 1}),
        (235, {"GO": 1, "WE_Q": 0}),
        (255, {"GO": 0, "READY": 1, "SLP": 0, "SLP_N": 1}),
    ]
    # D_Q keeps the written word through the read
    for time, address, data in ((57, write_address, write_data), (77, read_address, write_data)):
        registered = {f"A_Q{bit}": value for bit, value in enumerate(bits(address, 4))}
        registered.update({f"D_Q{bit}": value for bit, value in enumerate(bits(data, 16))})
        checks.append((time, registered))

    names = {}
    lines = [
        "sram_ctrl sequence",
        f".lib {MODELS} mos_tt",
        f".include {STDCELL_SPICE}",
        f".include {netlist_path}",
        f"Vdd vdd 0 {VDD}",
        "Xdut " + " ".join({"VDD": "vdd", "VSS": "0"}.get(port, port.lower()) for port in PORTS) + " sram_ctrl",
    ]
    lines += [pwl(node.lower(), initial, changes) for node, (initial, changes) in inputs.items()]
    observed = sorted({signal for _, expected in checks for signal in expected})
    lines += [".save " + " ".join(f"v({signal.lower()})" for signal in observed), ".tran 1n 260n"]
    for time, expected in checks:
        for signal, value in expected.items():
            name = f"{signal.lower()}_{time}"
            names[name] = value
            lines.append(f".meas tran {name} find v({signal.lower()}) at={time}n")
    lines.append(".end")
    return "\n".join(lines) + "\n", names


def test_sequence(netlist, tmp_path):
    deck, expected = sequence_deck(NETLIST)
    values = measurements(run_ngspice(tmp_path, deck), expected)
    got = {name: level(value) for name, value in values.items()}
    wrong = {name: (got[name], want) for name, want in expected.items() if got[name] != want}
    assert not wrong, wrong


# MEASUREMENT HELPERS

def test_measurements_need_every_name():
    log = "go_55               =  1.19e+00\nready_43 = 3.2e-03\n"
    assert measurements(log, ["go_55", "ready_43"]) == {"go_55": 1.19, "ready_43": 3.2e-3}
    with pytest.raises(ValueError):
        measurements(log, ["go_55", "slp_123"])
    with pytest.raises(ValueError):
        measurements("go_55 = failed\n", ["go_55"])
    with pytest.raises(ValueError):
        measurements(log + log, ["go_55"])


def test_level_rejects_mid_rail():
    assert level(1.15) == 1
    assert level(0.05) == 0
    with pytest.raises(ValueError):
        level(0.6)


# KIT STUBS

def test_stubs_known_answer():
    cells = kit_stubs.read_cells((CASES / "kit_two_cells.spice").read_text())
    assert cells == {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
                     "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]}
    assert kit_stubs.stubs({"sg13g2_inv_1": cells["sg13g2_inv_1"]}) == (
        "module sg13g2_inv_1 (Y, A, VDD, VSS);\n"
        "  input Y, A, VDD, VSS;\n"
        "endmodule\n")


@pytest.mark.parametrize("edits", [
    [(" VSS\nXN0", "\nXN0")],
    [("Y A VDD VSS\n", "Y A A VDD VSS\n")],
    [(".subckt sg13g2_inv_1 Y A VDD VSS", ".subckt")],
    [("RESET_B", "RESET_B[0]")],
    [("sg13g2_dfrbpq_1", "sg13g2_inv_1")],
    [(".subckt", "*.subckt"), (".SUBCKT", "*.SUBCKT")],
])
def test_stubs_reject(edits):
    case = (CASES / "kit_two_cells.spice").read_text()
    for old, new in edits:
        assert old in case
        case = case.replace(old, new)
    with pytest.raises(kit_stubs.KitError):
        kit_stubs.read_cells(case)


def test_stubs_command_fails_loudly(tmp_path):
    output = tmp_path / "stubs.v"
    good = CASES / "kit_two_cells.spice"
    truncated = tmp_path / "truncated.spice"
    truncated.write_text(good.read_text()[:good.read_text().index(" VSS")])
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b".subckt \xff\xfe\n")

    command = [sys.executable, str(STUBS), "-o", str(output)]
    assert subprocess.run(command + [str(good)], capture_output=True).returncode == 0
    assert "module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B, VDD, VSS);" in output.read_text()
    output.unlink()
    for kit in (truncated, binary, tmp_path / "missing.spice"):
        result = subprocess.run(command + [str(kit)], capture_output=True, text=True)
        assert result.returncode != 0
        assert "error" in result.stderr
        assert not output.exists()


# YOSYS ROUTE

def gate_spice(folder, verilog, ports):
    folder.mkdir(parents=True, exist_ok=True)
    stubs = folder / "stubs.v"
    assert kit_stubs.main([str(STDCELL_SPICE), "-o", str(stubs)]) == 0
    netlist = folder / "pair.v"
    netlist.write_text(verilog)
    output = folder / "pair.spice"
    script = f"tcl {ROUTE} {stubs} {netlist} pair {output} {ports}"
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=60)
    return result, output


def spice_body(text):
    """Subcircuit line and instance lines without their names, sorted."""
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    subckt = " ".join(lines[0])
    instances = sorted(" ".join(fields[1:]) for fields in lines if fields[0].startswith("X"))
    return subckt, instances, " ".join(lines[-1])


def test_route_open_pin_and_port_order(tmp_path):
    case = (CASES / "logic_two_cells.v").read_text().replace("    .Q_N(),\n", "")
    result, output = gate_spice(tmp_path, case, "a[1:0] y clk rst_n")
    assert result.returncode == 0, result.stdout + result.stderr
    assert spice_body(output.read_text()) == (
        ".SUBCKT pair a1 a0 y clk rst_n VDD VSS",
        ["core_n1 a0 a1 VDD VSS sg13g2_nand2_1",
         "y _NC0 clk core_n1 rst_n VDD VSS sg13g2_dfrbp_1"],
        ".ENDS pair",
    )


def test_route_constant(tmp_path):
    case = (CASES / "logic_two_cells.v").read_text().replace("    .Q_N(),\n", "").replace(".B(a[1])", ".B(1'b1)")
    result, output = gate_spice(tmp_path, case, "y clk rst_n a[0:1]")
    assert result.returncode == 0, result.stdout + result.stderr
    subckt, instances, _ = spice_body(output.read_text())
    assert subckt == ".SUBCKT pair y clk rst_n a0 a1 VDD VSS"
    assert "core_n1 a0 VDD VDD VSS sg13g2_nand2_1" in instances


@pytest.mark.parametrize("edits, ports", [
    ([], "a[1:0] y clk rst_n"),
    ([("    .Q_N(),\n", "")], "a[1:0] y clk"),
    ([("    .Q_N(),\n", "")], "a[1:0] y clk rst_n set_n"),
    ([("    .Q_N(),\n", "")], "a[1:0] y clk clk"),
    ([("    .Q_N(),\n", "")], "a[1:] y clk rst_n"),
    ([("    .Q_N(),\n", ""), ("sg13g2_dfrbp_1", "sg13g2_dfxx_1")], "a[1:0] y clk rst_n"),
    ([("    .Q_N(),\n", ""), (".B(a[1])", ".C(a[1])")], "a[1:0] y clk rst_n"),
])
def test_route_rejects(tmp_path, edits, ports):
    case = (CASES / "logic_two_cells.v").read_text()
    for old, new in edits:
        assert old in case
        case = case.replace(old, new)
    result, output = gate_spice(tmp_path, case, ports)
    assert result.returncode != 0
    assert "ERROR" in result.stdout + result.stderr
    assert not output.exists()
