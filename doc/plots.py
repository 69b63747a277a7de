#!/usr/bin/env python3
"""Datasheet curves from the run folders of one CI run: python3 doc/plots.py [BUILD] [OUT]."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import loopgain, trim  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
NOTE = "CI run of {commit}, {source}"


def spec_folder(build, bench, corner):
    folder = os.path.join(build, "signoff", "taufbsd", "spec", bench, corner)
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"{folder}: no run folder")
    return folder


def figure(title, note):
    fig, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axis.set_title(title, fontsize=10)
    fig.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=7, color="gray")
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    print(f"plots: wrote {path}")


# trim transfer over 64 codes

def trim_transfer(build, out, commit):
    fig, (axis, steps) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    for corner in CORNERS:
        points = trim.read_pairs(os.path.join(spec_folder(build, "trim", corner), "trim_ops.txt"))
        values, _ = trim.superpose(points)
        axis.plot(trim.CODES, values, ".-", ms=3, lw=0.8, color=COLORS[corner], label=corner)
        steps.plot(trim.CODES[1:], trim.steps(values), ".-", ms=3, lw=0.8, color=COLORS[corner])
    axis.set_xlabel("trim code c")
    axis.set_ylabel("input-referred null, mV")
    axis.legend(fontsize=7)
    steps.axhspan(0.5, 0.8, color="gray", alpha=0.12)
    steps.set_xlabel("trim code c")
    steps.set_ylabel("step from c - 1, mV")
    for each in (axis, steps):
        each.grid(True, alpha=0.3)
    fig.suptitle("Trim transfer, 64 codes by superposition of 7 operating points", fontsize=10)
    fig.text(0.99, 0.01, NOTE.format(commit=commit, source="extracted integ1, no mismatch"),
             ha="right", va="bottom", fontsize=7, color="gray")
    save(fig, out, "trim_transfer.png")


# loop gain of both integrators

def loop_gains(build, out, commit):
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.0, 5.0), dpi=100, sharex=True)
    for bench, style in (("loop1", "-"), ("loop2", "--")):
        for corner in ("ss_hot", "ff_cold"):
            freq, gain = loopgain.read_break(spec_folder(build, bench, corner), "dm_rc7" if corner == "ff_cold" else "dm_rc0")
            label = f"{bench} {corner}"
            magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), style, lw=1, color=COLORS[corner], label=label)
            unwrapped = np.degrees(np.unwrap(np.angle(gain)))
            peak = int(np.argmax(np.abs(gain)))
            unwrapped -= 360 * round(unwrapped[peak] / 360)
            phase.semilogx(freq, unwrapped, style, lw=1, color=COLORS[corner])
    magnitude.axhline(0, color="gray", lw=0.6)
    magnitude.set_ylabel("return ratio, dB")
    magnitude.set_ylim(-40, 80)
    magnitude.legend(fontsize=7)
    phase.set_ylabel("phase, deg")
    phase.set_xlabel("frequency, Hz")
    for each in (magnitude, phase):
        each.grid(True, alpha=0.3, which="both")
    fig.suptitle("Differential loop gain at the x1/x1f and x2/x2f breaks", fontsize=10)
    fig.text(0.99, 0.01, NOTE.format(commit=commit, source="loop1 extracted integ1, loop2 schematic"),
             ha="right", va="bottom", fontsize=7, color="gray")
    save(fig, out, "loop_gain.png")


PLOTS = [trim_transfer, loop_gains]


def main(argv):
    build = argv[1] if len(argv) > 1 else "build"
    out = argv[2] if len(argv) > 2 else "doc"
    commit = os.environ.get("PLOT_COMMIT", "this tree")
    failed = 0
    for plot in PLOTS:
        try:
            plot(build, out, commit)
        except Exception as err:  # every plot is tried, and any failure fails the script
            print(f"plots: {plot.__name__}: {err}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
