"""Harmonic distortion of a tone from a waveform on a uniform time grid."""

import argparse
import math
import os
import sys

import numpy as np

from meas.common import MeasurementError, run_folder


def read_wave(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise MeasurementError(f"{path}: {err}") from err
    if data.shape[0] < 16 or data.shape[1] < 2:
        raise MeasurementError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, a time and a value column needed")
    return data[:, 0], data[:, -1]


def harmonic_dbc(time, value, tone, order=3, periods=None):
    """Level of harmonic `order` against the fundamental, in dBc, over the last whole periods."""
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("the samples are not on a uniform time grid")
    per_period = 1.0 / (tone * step.mean())
    if abs(per_period - round(per_period)) > 1e-3:
        raise MeasurementError(f"{per_period:.4f} samples a period, a whole number needed")
    per_period = round(per_period)
    whole = len(value) // per_period if periods is None else periods
    if whole < 1 or whole * per_period > len(value):
        raise MeasurementError(f"the record holds {len(value) / per_period:.2f} periods, {whole} needed")
    if per_period <= 2 * order:
        raise MeasurementError(f"{per_period} samples a period cannot show harmonic {order}")
    segment = value[-whole * per_period:]
    spectrum = np.abs(np.fft.rfft(segment - segment.mean()))
    fundamental = spectrum[whole]
    if fundamental <= 0 or np.argmax(spectrum[1:]) + 1 != whole:
        raise MeasurementError("the largest bin is not the tone")
    return 20.0 * math.log10(max(spectrum[order * whole], 1e-300) / fundamental)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--file", default="tone.txt")
    parser.add_argument("--tone", type=float, default=250e3)
    parser.add_argument("--periods", type=int, default=2, help="last whole periods read")
    args = parser.parse_args(argv)
    try:
        time, value = read_wave(os.path.join(run_folder(args.folder), args.file))
        hd2 = harmonic_dbc(time, value, args.tone, 2, args.periods)
        hd3 = harmonic_dbc(time, value, args.tone, 3, args.periods)
    except MeasurementError as err:
        print(f"harmonics: {err}", file=sys.stderr)
        return 1
    print(f"hd2_dbc = {hd2:.4g}")
    print(f"hd3_dbc = {hd3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
