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
            if len(fields) != 4:
                raise ValueError
            values[(fields[0], int(fields[1]), int(fields[2]))] = float(fields[3])
        except ValueError:
            raise BenchError(f"{path}:{number}: garbled line {line!r}")
    return values


def count_errors(schedule, values, vdd):
    """Wrong bits per pass. A bit not sampled, or sampled between 30 % and 70 % of the supply, is wrong."""
    errors = {}
    for name, index, _, expected in schedule.reads():
        errors.setdefault(name, 0)
        for bit in range(host.BITS):
            level = values.get((name, index, bit))
            want = (expected >> bit) & 1
            if level is None or not (level > 0.7 * vdd if want else -0.05 * vdd < level < 0.3 * vdd):
                errors[name] += 1
    return errors


def pattern(folder, vdd):
    errors = count_errors(host.pattern_host(), samples(folder / "q_samples.txt"), vdd)
    drift_mv, reference_mv, cell_v = numbers(folder / "sleep.txt", 3)
    (wake_ns,) = numbers(folder / "wake.txt", 1)
    settled = drift_mv <= DRIFT_LIMIT_MV and reference_mv <= REFERENCE_LIMIT_MV
    if not settled:
        # retention and wake were judged at rails that had not reached standby
        errors["wake"] = host.WORDS * host.BITS
        wake_ns = UNMEASURED
    result = {"errors": sum(errors.values())}
    result.update({f"errors_{name}": count for name, count in errors.items()})
    result.update({"wake_ns": wake_ns, "sleep_cell_v": cell_v, "sleep_drift_mv": drift_mv,
                   "sleep_reference_error_mv": reference_mv, "sleep_settled": int(settled)})
    return result


def read(folder, vdd):
    errors = count_errors(host.read_host(), samples(folder / "q_samples.txt"), vdd)
    access_ns, release_ns = numbers(folder / "read.txt", 2)
    if sum(errors.values()) or access_ns <= 0:
        access_ns = UNMEASURED     # a wrong or missing Q has no access time
    return {"access_ns": access_ns, "wwl_to_precharge_ns": release_ns, "errors": sum(errors.values())}


def power(folder, vdd):
    errors = count_errors(host.power_host(), samples(folder / "q_samples.txt"), vdd)
    total_uw, vdd_uw, vdda_uw = numbers(folder / "power.txt", 3)
    if sum(errors.values()) or total_uw <= 0:
        total_uw = UNMEASURED      # power of a macro that did not read back is not its active power
    return {"active_uw": total_uw, "vdd_uw": vdd_uw, "vdda_uw": vdda_uw, "errors": sum(errors.values())}


BENCHES = {"pattern": pattern, "read": read, "power": power}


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
