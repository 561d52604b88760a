import re
from dataclasses import dataclass

import numpy as np

ROWS = 16
SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MODELS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}


class ColumnError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: str  # instance parameters as written, the key of its table


# NETLIST

def read_column(text, name="column"):
    """MOS devices and ports of one subcircuit of a SPICE netlist, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    devices, ports, inside = [], None, False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            inside, ports = True, [field for field in fields[2:] if "=" not in field]
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword[0] == "x" and len(fields) >= 6 and fields[5].lower() in MODELS:
            parameters = " ".join(sorted(field.lower() for field in fields[6:]))
            devices.append(Device(fields[0], *fields[1:5], fields[5].lower(), parameters))
    if ports is None:
        raise ColumnError(f"no subcircuit {name} in the netlist")
    if not devices:
        raise ColumnError(f"subcircuit {name} holds no MOS device")
    return ports, devices


# STANDBY LEVELS

def standby_levels(data, vdd, awake=False):
    """Rail or level of every net of the column in standby, by net name.

    Rails are the names "vddc" and "vssc", solved later. Storage nodes follow the data (a one has
    Q at VDDC), the NI stack node sits at VSSC, and precharge holds both bitlines at VDDC. Awake, the
    switch gates take their other levels. Nodes
    between two off devices (the reference stack, the sense amplifier's tail) take a fixed guess,
    because their devices carry little of the column's current.
    """
    if len(data) != ROWS:
        raise ColumnError(f"{len(data)} data bits for {ROWS} rows")
    levels = {"vdda": vdd, "vdd": vdd, "vss": 0.0, "slp": 0.0 if awake else vdd, "slp_n": vdd if awake else 0.0,
              "pre_n": 0.0,
              "wen": 0.0, "d": 0.0, "rref": 0.0, "sae": 0.0, "vddc": "vddc", "vssc": "vssc",
              "bl": "vddc", "blb": "vddc", "xpw_wenb": vdd, "xpw_db": vdd, "xpw_gbl": 0.0, "xpw_gblb": 0.0,
              "xpw_r3": "vssc", "xpw_r1": "vssc", "xpw_r2": "vssc",
              "xsa_mid_set": vdd, "xsa_mid_reset": vdd, "xsa_tail": 0.5 * vdd}
    for row, bit in enumerate(data):
        levels[f"wl{row}"] = 0.0
        levels[f"wwl{row}"] = 0.0
        levels[f"wlb{row}"] = vdd
        levels[f"xc{row}_q"] = "vddc" if bit else "vssc"
        levels[f"xc{row}_qb"] = "vssc" if bit else "vddc"
        levels[f"xc{row}_nf"] = "vssc"
    return levels


COUNTED = ("vdda", "vddc", "vssc")


def standby_devices(devices, levels):
    """Devices with a terminal on VDDA or a virtual rail; every other device must sit on known nets."""
    chosen = []
    for device in devices:
        nets = [net.lower() for net in (device.drain, device.gate, device.source, device.bulk)]
        known = [net in levels for net in nets]
        counted = any(net in levels and (net in COUNTED or levels[net] in ("vddc", "vssc")) for net in nets)
        if counted and not all(known):
            missing = [net for net in nets if net not in levels]
            raise ColumnError(f"{device.name} touches a rail and the unknown net {missing[0]}")
        if counted:
            chosen.append(device)
    return chosen


# CURRENT BALANCE

class Column:
    def __init__(self, devices, tables, data, vdd):
        self.vdd = vdd
        self.levels = standby_levels(data, vdd)
        self.devices = standby_devices(devices, self.levels)
        missing = {device.parameters for device in self.devices} - set(tables)
        if missing:
            raise ColumnError(f"no table for a device with {sorted(missing)[0]}")
        self.tables = tables

    def voltage(self, net, vddc, vssc, levels=None):
        level = (levels or self.levels)[net.lower()]
        return {"vddc": vddc, "vssc": vssc}.get(level, level) if isinstance(level, str) else level

    def group(self, net):
        """Rail that supplies a net: vddc, vssc, vdda, or None for a stiff periphery level."""
        net = net.lower()
        level = self.levels[net]
        if isinstance(level, str):
            return level
        return "vdda" if net == "vdda" else ("wlb" if net.startswith("wlb") else None)

    def currents(self, vddc, vssc, levels=None):
        """Current drawn from VDDC, VSSC, VDDA and the WLB drivers (A) at the given rails."""
        drawn = {"vddc": 0.0, "vssc": 0.0, "vdda": 0.0, "wlb": 0.0}
        for device in self.devices:
            nets = (device.drain, device.gate, device.source, device.bulk)
            volts = [self.voltage(net, vddc, vssc, levels) for net in nets]
            terminal = self.tables[device.parameters].currents(*volts)
            for net, name in zip(nets, ("drain", "gate", "source", "bulk")):
                rail = self.group(net)
                if rail is not None:
                    drawn[rail] += float(terminal[name])
        return drawn

    def solve(self, tolerance=1e-5):
        """Rails at which VDDC and VSSC each carry no net current, by nested bisection.

        The current drawn from VSSC rises with VSSC (the lower switch conducts more and the cells
        less), and the current drawn from VDDC rises with VDDC, so each bisection has one root.
        """
        def low_rail(vddc):
            low, high = 0.0, vddc
            while high - low > tolerance:
                middle = 0.5 * (low + high)
                if self.currents(vddc, middle)["vssc"] > 0:
                    high = middle
                else:
                    low = middle
            return 0.5 * (low + high)

        low, high = 0.0, self.vdd
        while high - low > tolerance:
            middle = 0.5 * (low + high)
            if self.currents(middle, low_rail(middle))["vddc"] > 0:
                high = middle
            else:
                low = middle
        vddc = 0.5 * (low + high)
        return vddc, low_rail(vddc)

    def leakage_per_bit(self, vddc, vssc):
        """Standby current per bit (A): VDDA and the NI gates on WLB, as the standby bench counts it."""
        drawn = self.currents(vddc, vssc)
        return (drawn["vdda"] + drawn["wlb"]) / ROWS, drawn

    def awake_per_bit(self):
        """Current per bit (A) with the main switches closed: VDDC at the supply and VSSC at ground."""
        awake = dict(self.levels, slp=0.0, slp_n=self.vdd)
        drawn = self.currents(self.vdd, 0.0, awake)
        return (drawn["vddc"] + drawn["vdda"] + drawn["wlb"]) / ROWS
