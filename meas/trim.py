"""Trim DAC steps, from the operating points of the superposition or from the 64-code sweep."""

import argparse
import os
import sys

from meas.common import MeasurementError, run_folder

CODES = list(range(-32, 32))
BASIS = (0, 1, 2, 4, 8, 16, 32)
# A tenth of a step at the smallest. The servo settles each point to 1e-4 V at
# x1, which is a few microvolts at the input.
SUPERPOSITION_TOLERANCE_MV = 0.05


def read_pairs(path):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as err:
        raise MeasurementError(f"{path}: {err}") from err
    try:
        return [(int(row[0]), float(row[1])) for row in rows]
    except (ValueError, IndexError) as err:
        raise MeasurementError(f"{path}: unreadable line ({err})") from err


def read_sweep(path):
    pairs = read_pairs(path)
    codes = [code for code, _ in pairs]
    if codes != CODES:
        raise MeasurementError(f"{path}: codes must run from -32 to 31 in signed order, got {len(codes)} codes")
    return [value for _, value in pairs]


def superpose(points):
    """Values of codes -32..31 from offset-binary points u = 0 and u = 2^k.

    Bit k of u steers group 2^k to the p side, so its share is its own point
    less the point of u = 0. Returns the values and the largest error of the
    points outside the basis against their superposed value.
    """
    table = {}
    for u, value in points:
        if not 0 <= u < 64:
            raise MeasurementError(f"code u = {u} is outside 0..63")
        if u in table:
            raise MeasurementError(f"code u = {u} appears twice")
        table[u] = value
    missing = [u for u in BASIS if u not in table]
    if missing:
        raise MeasurementError(f"basis codes {missing} are missing")
    checks = [u for u in table if u not in BASIS]
    if not checks:
        raise MeasurementError("no code outside the basis checks the superposition")
    base = table[0]
    shares = [table[1 << k] - base for k in range(6)]
    values = [base + sum(shares[k] for k in range(6) if (u >> k) & 1) for u in range(64)]
    error = max(abs(table[u] - values[u]) for u in checks)
    return values, error


def steps(values):
    """Single-code steps, in signed code order."""
    return [b - a for a, b in zip(values, values[1:])]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--folder")
    parser.add_argument("--sweep", action="store_true", help="read trim_codes.txt of the 64-code sweep")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args.folder)
        if args.sweep:
            values = read_sweep(os.path.join(folder, "trim_codes.txt"))
            error = None
        else:
            path = os.path.join(folder, "trim_ops.txt")
            try:
                values, error = superpose(read_pairs(path))
            except MeasurementError as err:
                raise MeasurementError(f"{path}: {err}") from err
            if error > SUPERPOSITION_TOLERANCE_MV:
                raise MeasurementError(
                    f"{path}: superposition misses a direct code by {error:.4g} mV "
                    f"(tolerance {SUPERPOSITION_TOLERANCE_MV} mV)"
                )
    except MeasurementError as err:
        print(f"trim: {err}", file=sys.stderr)
        return 1
    step = steps(values)
    low = min(range(len(step)), key=step.__getitem__)
    high = max(range(len(step)), key=step.__getitem__)
    print(f"{args.bench}: smallest step from code {CODES[low]}, largest from code {CODES[high]}")
    print(f"step_min_mv = {step[low]:.5g}")
    print(f"step_max_mv = {step[high]:.5g}")
    print(f"range_mv = {values[-1] - values[0]:.5g}")
    if error is not None:
        print(f"superposition_error_mv = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
