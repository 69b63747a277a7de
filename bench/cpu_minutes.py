"""CPU minutes of every bench of a signoff run, from its run folders."""

import argparse
import os
import re
import sys

COMMAND_CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.M)
DECK_CPU = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def run_seconds(log_path):
    """CPU seconds of one run, or None when its log gives none.

    A command bench prints cpu_s for all the ngspice runs it started. A plain
    deck ends with `rusage time`, whose analysis time is the CPU of its
    analyses (a deck with several analyses prints it once, at the end).
    """
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    found = COMMAND_CPU.findall(text)
    if found:
        return float(found[-1])
    found = DECK_CPU.findall(text)
    if found:
        return float(found[-1])
    return None


def uses_ngspice(log_path):
    try:
        with open(log_path + ".cmd") as handle:
            command = handle.read()
    except OSError:
        return True
    return "ngspice" in command or "python3 bench/" in command


def collect(folder):
    """{bench: (seconds, runs, runs without a figure)} for every run under folder/spec.

    signoff writes run.log for a deck and command.log for a command bench,
    each beside its .cmd file; the logs of a command bench's own ngspice runs
    lie deeper and have no .cmd, so they are not counted twice.
    """
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"{spec}: no run folders")
    benches = {}
    for bench in sorted(os.listdir(spec)):
        seconds, runs, missing, transistor = 0.0, 0, [], False
        for here, _, files in os.walk(os.path.join(spec, bench)):
            logs = [name for name in ("run.log", "command.log") if name in files and name + ".cmd" in files]
            if not logs:
                continue
            log_path = os.path.join(here, logs[0])
            runs += 1
            value = run_seconds(log_path)
            if value is not None:
                seconds += value
                transistor = True
            elif uses_ngspice(log_path):
                missing.append(os.path.relpath(log_path, folder))
        if runs:
            benches[bench] = (seconds if transistor else None, runs, missing)
    return benches


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of each configuration")
    parser.add_argument("--budget", type=float, default=180.0, help="CPU minutes for the whole check")
    args = parser.parse_args(argv)
    total, failed = 0.0, False
    print(f"{'configuration':<14} {'bench':<12} {'runs':>5} {'CPU min':>9}")
    for folder in args.folders:
        try:
            benches = collect(folder)
        except FileNotFoundError as err:
            print(f"cpu: {err}", file=sys.stderr)
            failed = True
            continue
        name = os.path.basename(os.path.normpath(folder))
        for bench, (seconds, runs, missing) in benches.items():
            shown = "no ngspice" if seconds is None else f"{seconds / 60:9.1f}"
            print(f"{name:<14} {bench:<12} {runs:>5} {shown:>9}")
            total += (seconds or 0.0) / 60
            for path in missing:
                print(f"cpu: {path} gives no CPU figure", file=sys.stderr)
                failed = True
    print(f"CPU minutes, whole check: {total:.1f} (budget {args.budget:.0f})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
