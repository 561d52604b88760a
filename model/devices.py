import numpy as np

# Currents are tabulated in n-channel form: for a p-channel device every voltage and current
# changes sign. Interpolation runs on asinh(I / CURRENT_SCALE), which is the logarithm of the
# current for every current well above 1 aA and linear through zero, so a table with sign changes
# (gate and bulk currents) interpolates as well as an exponential one.
CURRENT_SCALE = 1e-18  # A

GATE_GRID = np.round(np.arange(-1.45, 1.4501, 0.05), 4)  # Vgs, V
DRAIN_GRID = np.round(np.arange(0.0, 1.4501, 0.05), 4)  # Vds, V
BODY_GRID = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.45])  # Vsb, V
TERMINALS = ("drain", "gate", "source", "bulk")


class TableError(Exception):
    pass


def squash(current):
    return np.arcsinh(np.asarray(current) / CURRENT_SCALE)


def unsquash(value):
    return np.sinh(value) * CURRENT_SCALE


def grid_position(grid, value):
    """Lower index and fraction of each value on a uniform or graded grid, inside it."""
    value = np.asarray(value, dtype=float)
    if np.any(value < grid[0] - 1e-9) or np.any(value > grid[-1] + 1e-9):
        raise TableError(f"bias {value.min():.3f} to {value.max():.3f} V outside {grid[0]} to {grid[-1]} V")
    index = np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2)
    fraction = (value - grid[index]) / (grid[index + 1] - grid[index])
    return index, np.clip(fraction, 0.0, 1.0)


class DeviceTable:
    """Terminal currents of one device, n-channel form, against Vgs, Vds >= 0 and Vsb >= 0."""

    def __init__(self, polarity, drain, gate, bulk):
        self.polarity = polarity  # +1 n-channel, -1 p-channel
        shape = (len(GATE_GRID), len(DRAIN_GRID), len(BODY_GRID))
        self.tables = {}
        for name, current in (("drain", drain), ("gate", gate), ("bulk", bulk)):
            current = np.asarray(current, dtype=float)
            if current.shape != shape:
                raise TableError(f"{name} table is {current.shape}, expected {shape}")
            if not np.all(np.isfinite(current)):
                raise TableError(f"{name} table holds a value that is not finite")
            self.tables[name] = squash(current)

    def _interpolate(self, name, vgs, vds, vsb):
        table = self.tables[name]
        (i, a), (j, b), (k, c) = (grid_position(GATE_GRID, vgs), grid_position(DRAIN_GRID, vds),
                                  grid_position(BODY_GRID, vsb))
        value = 0.0
        for di, wa in ((0, 1 - a), (1, a)):
            for dj, wb in ((0, 1 - b), (1, b)):
                for dk, wc in ((0, 1 - c), (1, c)):
                    value = value + wa * wb * wc * table[i + di, j + dj, k + dk]
        return unsquash(value)

    def currents(self, drain, gate, source, bulk):
        """Currents into the four terminals (A) at absolute terminal voltages (V)."""
        sign = self.polarity
        drain, gate, source, bulk = (sign * np.asarray(v, dtype=float) for v in (drain, gate, source, bulk))
        # the higher of drain and source acts as the drain
        swapped = drain < source
        high = np.where(swapped, source, drain)
        low = np.where(swapped, drain, source)
        vgs, vds, vsb = gate - low, high - low, low - bulk
        into_high = self._interpolate("drain", vgs, vds, vsb)
        into_gate = self._interpolate("gate", vgs, vds, vsb)
        into_bulk = self._interpolate("bulk", vgs, vds, vsb)
        into_low = -(into_high + into_gate + into_bulk)
        into_drain = np.where(swapped, into_low, into_high)
        into_source = np.where(swapped, into_high, into_low)
        return {"drain": sign * into_drain, "gate": sign * into_gate,
                "source": sign * into_source, "bulk": sign * into_bulk}
