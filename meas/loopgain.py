"""Loop gain, crossover and phase margin from two injection runs (Tian's probe).

Each break was probed with a series source V (driving side a, load side b)
and a current source into b. Run 1 drives V, run 2 drives the current
source, and each run wrote freq, v(b) and i(V) with wrdata.
"""

import argparse
import glob
import math
import os
import sys

import numpy as np

from meas.common import MeasurementError, run_folder


def read_run(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise MeasurementError(f"{path}: {err}") from err
    if data.shape[1] != 6 or data.shape[0] < 10:
        raise MeasurementError(f"{path}: expected 6 columns of wrdata and 10 or more rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    if not np.array_equal(data[:, 0], data[:, 3]):
        raise MeasurementError(f"{path}: the two vectors have different frequencies")
    freq = data[:, 0]
    voltage = data[:, 1] + 1j * data[:, 2]
    current = data[:, 4] + 1j * data[:, 5]
    return freq, voltage, current


def tian(voltage_run, current_run):
    """Return ratio from the two runs, by Middlebrook's double injection.

    In run 1 the probe holds v(a) = v(b) + 1, so Tv = -v(a)/v(b). In run 2
    the unit current into b splits between b's load (1 + i) and the probe,
    so Ti = -i/(1 + i).
    """
    v1, _ = voltage_run
    _, i2 = current_run
    tv = -(v1 + 1.0) / v1
    ti = -i2 / (1.0 + i2)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margins(freq, gain):
    """Unity-gain frequency and phase margin of the return ratio.

    An integrator loop rises from below 1 at low frequency, because its
    capacitor blocks DC, so the crossings are taken above the gain peak. The
    crossover is the last downward crossing, and the margin is the worst over
    every downward crossing.
    """
    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1.0:
        raise MeasurementError("loop gain never exceeds 1")
    phase = np.unwrap(np.angle(gain))
    # a negative-feedback loop sits near 0 degrees at its gain peak
    phase -= 2 * math.pi * round(phase[peak] / (2 * math.pi))
    crossings = [k for k in range(peak + 1, len(freq)) if magnitude[k - 1] >= 1.0 > magnitude[k]]
    if not crossings:
        raise MeasurementError("loop gain never falls below 1")
    results = []
    for k in crossings:
        x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
        y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
        share = y0 / (y0 - y1)
        phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
        # A sharp resonance below the crossover can unwrap by a whole turn,
        # so the margin is folded into -180 to 180 degrees.
        margin = (math.degrees(phase_at) + 360.0) % 360.0 - 180.0
        results.append((math.exp(x0 + share * (x1 - x0)), margin))
    return results[-1][0], min(margin for _, margin in results)


def read_break(folder, name):
    freq_v, v1, i1 = read_run(os.path.join(folder, f"tian_{name}_v.txt"))
    freq_i, v2, i2 = read_run(os.path.join(folder, f"tian_{name}_i.txt"))
    if not np.allclose(freq_v, freq_i):
        raise MeasurementError(f"{name}: the two runs have different frequencies")
    return freq_v, tian((v1, i1), (v2, i2))


def measure(folder):
    names = sorted({os.path.basename(p)[5:-6] for p in glob.glob(os.path.join(folder, "tian_*_[vi].txt"))})
    for name in names:
        for run in "vi":
            if not os.path.exists(os.path.join(folder, f"tian_{name}_{run}.txt")):
                raise MeasurementError(f"break {name} has no run {run}")
    results = {name: margins(*read_break(folder, name)) for name in names}
    differential = [results[n] for n in names if n.startswith("dm")]
    common = [results[n] for n in names if n.startswith("cm")]
    if not differential:
        raise MeasurementError(f"no differential break (tian_dm*) in {folder}")
    return results, differential, common


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    try:
        results, differential, common = measure(run_folder(args.folder))
    except MeasurementError as err:
        print(f"loopgain: {err}", file=sys.stderr)
        return 1
    for name, (crossover, margin) in results.items():
        print(f"{args.bench} break {name}: crossover {crossover / 1e6:.1f} MHz, margin {margin:.1f} deg")
    print(f"ugf_mhz = {min(c for c, _ in differential) / 1e6:.4g}")
    print(f"pm_deg = {min(m for _, m in differential):.4g}")
    if common:
        print(f"cm_pm_deg = {min(m for _, m in common):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
