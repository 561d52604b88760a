import math


def normal_tail(z):
    """Probability that a standard normal variable lies above z."""
    return 0.5 * math.erfc(z / math.sqrt(2.0))


def interpolate(points, x):
    """Straight-line interpolation in sorted (x, y) points, never beyond the outer points."""
    points = sorted(points)
    if len(points) < 2:
        raise ValueError("two points at least are needed")
    if not points[0][0] <= x <= points[-1][0]:
        raise ValueError(f"{x} lies outside {points[0][0]} to {points[-1][0]}")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def any_fails(probability, count):
    """Probability that at least one of `count` independent cells fails."""
    return -math.expm1(count * math.log1p(-probability))


# HOLD

class HoldMargin:
    """Hold SNM of one cell against its standby voltage VDDC - VSSC, from mismatch samples.

    A cell loses its data when its SNM falls to zero, so its failure probability is the Gaussian
    tail below zero: P = Q(mean / sigma), with mean and sigma interpolated at the cell voltage.
    """

    def __init__(self, samples):
        # samples: (cell voltage in V, SNM mean in mV, SNM sigma in mV)
        if any(sigma <= 0 for _, _, sigma in samples):
            raise ValueError("an SNM sigma is not positive")
        self.mean = [(volts, mean) for volts, mean, _ in samples]
        self.sigma = [(volts, sigma) for volts, _, sigma in samples]

    def cell_failure(self, cell_volts):
        return normal_tail(interpolate(self.mean, cell_volts) / interpolate(self.sigma, cell_volts))

    def array_failure(self, cell_volts, bits=256):
        return any_fails(self.cell_failure(cell_volts), bits)


# SENSE

def read_failure(split, offset_mean, offset_sigma, data, split_sigma=0.0):
    """Probability that a read of `data` returns the wrong bit.

    The offset is the bitline difference BL - BLB at which the sense amplifier flips, and the split
    is the size of the difference that the cell makes at sense enable. A one is read wrong when the
    offset lies above its split, and a zero when the offset lies below minus its split. Split and
    offset vary independently, so their sigmas add in quadrature.
    """
    if offset_sigma <= 0 or split_sigma < 0:
        raise ValueError("the offset sigma is not positive, or the split sigma is negative")
    if split < 0:
        raise ValueError("a split is a size and cannot be negative")
    if data not in (0, 1):
        raise ValueError(f"data {data!r} is not a bit")
    reach = split - offset_mean if data else split + offset_mean
    return normal_tail(reach / math.hypot(offset_sigma, split_sigma))
