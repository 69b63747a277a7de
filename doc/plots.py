#!/usr/bin/env python3
"""Datasheet curves from the run folders of one CI run: python3 doc/plots.py [BUILD] [OUT], or --table [BUILD]."""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import loopgain, sndr, trim  # noqa: E402
from meas.common import read_bits  # noqa: E402
from model import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
NOTE = "CI run of {commit}, {source}"


def spec_folder(build, bench, corner):
    """Run folder of a bench at a corner, from signoff run or else from signoff sim."""
    for folder in (os.path.join(build, "signoff", "taufbsd", "spec", bench, corner),
                   os.path.join(build, "signoff", f"taufbsd.sim.{bench}", "spec", bench, corner)):
        if os.path.isdir(folder):
            return folder
    raise FileNotFoundError(f"{bench} at {corner}: no run folder under {build}/signoff")


def model_runs(build, name):
    """Compiled model and the block parameters of the CI's sndr run at tt, for the model's own sweeps."""
    folder = spec_folder(build, "sndr", "tt")
    parameters = model.read_parameters(os.path.join(folder, "params.txt"))
    work = os.path.join(build, "plots", name)
    return model.compile_model(work), parameters, work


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


# output spectrum, model and transistors at tt

def output_spectrum(build, out, commit):
    fig, axis = figure("Output spectrum, -6 dBFS 250 kHz tone, tt, 2048-cycle record at 0 deg",
                       NOTE.format(commit=commit, source="transistors with the extracted integ1, and the model"))
    transistor = read_bits(os.path.join(spec_folder(build, "sndr_tr", "tt"), "phase0", "dout.txt"),
                           float(os.environ.get("PLOT_VDD", "1.2")))
    from bench import sndr_model, sndr_tr
    records = {"transistors": transistor[sndr_tr.SETTLE:sndr_tr.SETTLE + sndr_tr.RECORD]}
    modelled = read_bits_model(os.path.join(spec_folder(build, "sndr", "tt"), "tone0.bits"))
    records["model, 65,536 cycles"] = modelled[sndr_model.SKIP:sndr_model.SKIP + sndr_model.RECORD]
    for (label, bits), color in zip(records.items(), ("tab:red", "black")):
        levels = 2.0 * np.asarray(bits, float) - 1.0
        power = sndr.spectrum(levels)
        scale = (np.hanning(len(levels) + 1)[:-1].sum() / 2) ** 2
        frequency = np.arange(len(power)) * sndr.SAMPLE_RATE / len(levels)
        axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / scale + 1e-30), lw=0.6, color=color,
                      label=f"{label}, {sndr.sndr([levels]):.1f} dB SNDR")
    axis.axvline(sndr.BAND, color="gray", lw=0.6, ls="--")
    axis.set_xlim(1e5, 64e6)
    axis.set_ylim(-140, 0)
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("dBFS")
    axis.legend(fontsize=7, loc="lower right")
    save(fig, out, "spectrum.png")


def read_bits_model(path):
    with open(path) as handle:
        text = handle.read().strip()
    if set(text) - {"0", "1"}:
        raise ValueError(f"{path}: not a bitstream")
    return np.frombuffer(text.encode(), dtype=np.uint8).astype(np.int64) - ord("0")


# SNDR against input level, model

LEVELS_DBFS = (-60, -50, -40, -30, -20, -12, -9, -6, -4, -2)


def sndr_level(build, out, commit):
    vvp, parameters, work = model_runs(build, "levels")
    skip, length = 540, 65536
    jobs = [(f"level{index}", skip + length, 1,
             dict(source=model.Source(amplitude=parameters["vref"] * 10 ** (level / 20), frequency=250e3),
                  cal_rise=8.5, cal_fall=440.5, reset_end=4.5))
            for index, level in enumerate(LEVELS_DBFS)]
    runs = model.run_all(vvp, parameters, work, jobs)
    figures = [sndr.sndr([2.0 * run.bits[skip:] - 1.0]) for run in runs]
    fig, axis = figure("SNDR against input level, 250 kHz tone, 2 MHz band, tt",
                       NOTE.format(commit=commit, source="model on the block parameters of its sndr run at tt"))
    axis.plot(LEVELS_DBFS, figures, "o-", color="black", ms=4)
    axis.axhline(54, color="tab:red", lw=0.8, ls="--", label="54 dB at -6 dBFS")
    axis.set_xlabel("input, dBFS")
    axis.set_ylabel("SNDR, dB")
    axis.legend(fontsize=7)
    save(fig, out, "sndr_level.png")
    return dict(zip(LEVELS_DBFS, figures))


# DC transfer error, transistor staircase and model

STAIR = re.compile(r"modulator: ([+-][0-9.]+) FS read ([-0-9.]+) mV, applied ([-0-9.]+) mV")


def dc_transfer(build, out, commit):
    fig, axis = figure("DC transfer error across full scale",
                       NOTE.format(commit=commit, source="transistors (sinc2 reads, extracted integ1) and the model at tt"))
    for corner in CORNERS:
        with open(os.path.join(spec_folder(build, "modulator", corner), "command.log")) as handle:
            points = [(float(level), float(read) - float(applied)) for level, read, applied in STAIR.findall(handle.read())]
        if len(points) != 3:
            raise ValueError(f"modulator at {corner}: {len(points)} staircase reads, 3 expected")
        axis.plot(*zip(*points), "s", ms=5, color=COLORS[corner], label=f"transistors, {corner}")
    vvp, parameters, work = model_runs(build, "dc")
    levels = np.linspace(-0.9, 0.9, 19)
    skip, length = 540, 16384
    jobs = [(f"dc{index}", skip + length, 1, dict(source=model.Source(dc=level * parameters["vref"]),
                                                  cal_rise=8.5, cal_fall=440.5, reset_end=4.5))
            for index, level in enumerate(levels)]
    runs = model.run_all(vvp, parameters, work, jobs)
    errors = [(2 * run.bits[skip:].mean() - 1) * parameters["vref"] * 1e3 - level * parameters["vref"] * 1e3
              for run, level in zip(runs, levels)]
    axis.plot(levels, errors, "-", color="black", lw=1, label="model, tt, 16,384-cycle counts")
    axis.axhspan(-10, 10, color="gray", alpha=0.1)
    axis.set_xlabel("input, fraction of full scale")
    axis.set_ylabel("read minus applied, mV")
    axis.legend(fontsize=7)
    save(fig, out, "dc_transfer.png")


# calibration trajectory, model with the logic

def cal_trajectory(build, out, commit):
    folder = spec_folder(build, "cal", "tt_sample_1")
    parameters = model.read_parameters(os.path.join(folder, "params.txt"))
    with open(os.path.join(folder, "cal.log")) as handle:
        events = [line.split() for line in handle if line.startswith("event ")]
    codes = [(float(time) * 1e-3, int(value)) for _, name, value, time in events if name == "trim_code"]
    start = next(float(time) * 1e-3 for _, name, value, time in events if name == "cal_en" and value == "1")
    done = next(float(time) * 1e-3 for _, name, value, time in events if name == "cal_done" and value == "1")
    # the start code and one change a trial bit, and one more when the last bit is dropped
    if len(codes) < 6:
        raise ValueError(f"{folder}: {len(codes)} trim code events, 6 or more expected")
    fig, axis = figure("Calibration trajectory, tt, mismatch sample 1",
                       NOTE.format(commit=commit, source="model with the logic, block parameters of the sample"))
    times = [time - start for time, _ in codes] + [done - start]
    offsets = [parameters.offset_mv(code) for _, code in codes]
    axis.step(times, offsets + offsets[-1:], where="post", color="black")
    for (time, code), offset in zip(codes, offsets):
        axis.annotate(f"c = {code}", (time - start, offset), fontsize=7, xytext=(3, 3), textcoords="offset points")
    axis.axvline(done - start, color="tab:green", lw=0.8, ls="--", label=f"cal_done at {done - start:.1f} us")
    axis.axhspan(-0.8, 0.8, color="gray", alpha=0.12)
    axis.set_xlabel("time after cal_en rises, us")
    axis.set_ylabel("conversion offset at the trial code, mV")
    axis.legend(fontsize=7)
    save(fig, out, "cal_trajectory.png")


PLOTS = [trim_transfer, loop_gains, output_spectrum, sndr_level, dc_transfer, cal_trajectory]


# electrical characteristics for the datasheet, printed

ROWS = (
    ("offset_trimmed", "Offset after trim, magnitude", "calibrated at that corner, 10 samples a corner", "mV", "model"),
    ("offset_untrimmed", "Offset before trim, magnitude", "10 samples a corner", "mV", "extracted integ1"),
    ("trim_step_min", "Trim step, smallest of 63", "", "mV", "extracted integ1"),
    ("trim_step_max", "Trim step, largest of 63", "", "mV", "extracted integ1"),
    ("sndr", "SNDR, -6 dBFS 250 kHz, worst of 8 records", "after the RC tune", "dB", "model"),
    ("sndr_transistor", "SNDR, -6 dBFS 250 kHz, two 2048-cycle records", "after the RC tune", "dB", "transistors"),
    ("dc_transfer", "DC error, worst of -0.75, 0, +0.75 FS", "sinc2 reads", "mV", "transistors"),
    ("model_agreement", "Density at +0.25 FS, transistors against model", "input-referred", "mV", "transistors and model"),
    ("cal_time", "Calibration time, cal_en to cal_done", "", "us", "model with the logic"),
    ("startup", "Start-up after a 1 us supply ramp", "", "us", "transistors"),
    ("power", "Power, every pin", "1.2 V, 27 C", "mW", "transistors"),
    ("ota1_ugf", "First loop unity-gain frequency", "rc codes 0 and 7", "MHz", "extracted integ1"),
    ("ota1_pm", "First loop phase margin", "rc codes 0 and 7", "deg", "extracted integ1"),
    ("ota2_pm", "Second loop phase margin", "rc codes 0 and 7", "deg", "schematic"),
)


def characteristics(build):
    """Min, typical (tt, the median over samples) and max of every row of the CI run, as a table."""
    import csv
    import statistics

    with open(os.path.join(build, "signoff", "taufbsd", "spec", "values.csv")) as handle:
        values = list(csv.DictReader(handle))
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Source |", "|---|---|---|---|---|---|---|"]
    for row, name, conditions, unit, source in ROWS:
        found = [(entry["where"], float(entry["value"])) for entry in values if entry["row"] == row and entry["value"]]
        if not found:
            raise ValueError(f"{row}: no values in values.csv")
        typical = [value for where, value in found if where.split()[0] == "tt"]
        numbers = [value for _, value in found]
        cells = [f"{min(numbers):.4g}", f"{statistics.median(typical):.4g}" if typical else "", f"{max(numbers):.4g}"]
        lines.append(f"| {name} | {conditions} | {' | '.join(cells)} | {unit} | {source} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) > 1 and argv[1] == "--table":
        print(characteristics(argv[2] if len(argv) > 2 else "build"))
        return 0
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
