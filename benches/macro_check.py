#!/usr/bin/env python3
"""Figures of the whole-macro benches from the files their decks write."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import host  # noqa: E402

DRIFT_LIMIT_MV = 2.0
REFERENCE_LIMIT_MV = 20.0
UNMEASURED = 1000.0


class BenchError(Exception):
    pass


def numbers(path, count):
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    if len(fields) != count:
        raise BenchError(f"{path}: expected {count} numbers, found {len(fields)}")
    try:
        return [float(field) for field in fields]
    except ValueError:
        raise BenchError(f"{path}: not a number in {fields}")


def samples(path):
    """(pass, index, bit): (Q held at the read's edge, Q read)."""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 5:
                raise ValueError
            values[(fields[0], int(fields[1]), int(fields[2]))] = (float(fields[3]), float(fields[4]))
        except ValueError:
            raise BenchError(f"{path}:{number}: garbled line {line!r}")
    return values


def level_is(level, bit, vdd):
    """A level between 30 % and 70 % of the supply is neither bit."""
    return level > 0.7 * vdd if bit else -0.05 * vdd < level < 0.3 * vdd


def count_errors(schedule, values, vdd):
    """Wrong bits per pass, and proven bits.

    A bit not sampled or undecided is wrong. A scored bit is proven when the schedule makes it change Q
    and Q held the other value at the read's edge, so a read that never fired cannot pass for it.
    """
    errors = {}
    proven = 0
    for read in schedule.reads():
        errors.setdefault(read.name, 0)
        for bit in range(host.BITS):
            held, level = values.get((read.name, read.index, bit), (None, None))
            want = (read.expected >> bit) & 1
            if level is None or not level_is(level, want, vdd):
                errors[read.name] += 1
            if held is not None and (read.changing >> bit) & 1 and level_is(held, 1 - want, vdd):
                proven += 1
    return errors, proven


def scored_bits(schedule):
    return len(schedule.reads()) * host.BITS


def pattern(folder, vdd):
    schedule = host.pattern_host()
    errors, proven = count_errors(schedule, samples(folder / "q_samples.txt"), vdd)
    drift_mv, reference_mv, cell_v = numbers(folder / "sleep.txt", 3)
    (wake_ns,) = numbers(folder / "wake.txt", 1)
    settled = drift_mv <= DRIFT_LIMIT_MV and reference_mv <= REFERENCE_LIMIT_MV
    if not settled:
        # retention and wake were judged at rails that had not reached standby
        errors["inverse"] = len([read for read in schedule.reads() if read.name == "inverse"]) * host.BITS
        wake_ns = UNMEASURED
    scored = scored_bits(schedule)
    wrong = sum(errors.values()) + scored - proven
    result = {"errors": wrong}
    result.update({f"errors_{name}": count for name, count in errors.items()})
    result.update({"proven_bits": proven, "scored_bits": scored, "wake_ns": wake_ns, "sleep_cell_v": cell_v,
                   "sleep_drift_mv": drift_mv, "sleep_reference_error_mv": reference_mv,
                   "sleep_settled": int(settled)})
    result.update(access_figures(folder, vdd, wrong))
    result.update(power_figures(folder))
    return result


def access_figures(folder, vdd, wrong):
    """The read and write timing figures, the idle wordlines and the cell rails of the access cycles."""
    (access_ns, release_ns, wordline_ns, droop_mv, lift_mv, closing_ns, select_ns, delay_ns,
     idle_uv) = numbers(folder / "read.txt", 9)
    if wrong or access_ns <= 0:
        access_ns = UNMEASURED     # a wrong or missing Q has no access time
    return {"access_ns": access_ns, "wwl_to_precharge_ns": release_ns, "wlb_to_wl_ns": wordline_ns,
            "vddc_droop_mv": droop_mv, "vssc_lift_mv": lift_mv, "vddc_droop_pct": share(droop_mv, vdd),
            "vssc_lift_pct": share(lift_mv, vdd), "precharge_to_wlb_ns": closing_ns, "sel_to_wl_ns": select_ns,
            "go_to_ckd_ns": delay_ns, "idle_wordline_uv": idle_uv}


def power_figures(folder):
    """Supply power over the window, printed whether or not a scored bit failed."""
    total_uw, vdd_uw, vdda_uw = numbers(folder / "power.txt", 3)
    if total_uw <= 0:
        total_uw = UNMEASURED
    return {"active_uw": total_uw, "vdd_uw": vdd_uw, "vdda_uw": vdda_uw}


def share(millivolts, vdd):
    """Percent of the supply."""
    return millivolts / (10 * vdd)


def power(folder, vdd):
    schedule = host.power_host()
    errors, proven = count_errors(schedule, samples(folder / "q_samples.txt"), vdd)
    result = power_figures(folder)
    result.update({"proven_bits": proven, "errors": sum(errors.values()) + scored_bits(schedule) - proven})
    return result


def accuracy(folder, vdd):
    """Timing of the pattern's first cycles; a wrong or missing Q voids the access time."""
    schedule = host.accuracy_host()
    errors, proven = count_errors(schedule, samples(folder / "q_samples.txt"), vdd)
    access_ns, release_ns, delay_ns = numbers(folder / "timing.txt", 3)
    wrong = sum(errors.values()) + scored_bits(schedule) - proven
    if wrong or access_ns <= 0:
        access_ns = UNMEASURED
    return {"access_ns": access_ns, "wwl_to_precharge_ns": release_ns, "go_to_ckd_ns": delay_ns, "errors": wrong}


BENCHES = {"pattern": pattern, "power": power, "accuracy": accuracy}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise BenchError("no run folder: give one or set SIGNOFF_DIR")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise BenchError("SIGNOFF_VDD is not set")
        result = BENCHES[args.bench](Path(args.folder), vdd)
    except BenchError as error:
        print(f"macro_check: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
