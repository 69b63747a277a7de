"""CPU minutes of every bench of a signoff run, from its run folders."""

import argparse
import os
import re
import sys

COMMAND_CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.M)
DECK_CPU = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
COMMAND_CYCLES = re.compile(r"^cycles = ([0-9]+)\s*$", re.M)
# The budget counts a transistor modulator cycle at 0.7 s of CPU, whatever the
# machine's speed. The other benches count at their measured CPU.
CYCLE_SECONDS = 0.7


def run_seconds(log_path):
    """CPU seconds and modulator cycles of one run; seconds are None when its log gives none.

    A command bench prints cpu_s for all the ngspice runs it started, and a
    transistor modulator bench also the cycles it simulated. A plain deck ends
    with `rusage time`, whose analysis time is the CPU of its analyses (a deck
    with several analyses prints it once, at the end).
    """
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    cycles = COMMAND_CYCLES.findall(text)
    cycles = int(cycles[-1]) if cycles else 0
    found = COMMAND_CPU.findall(text)
    if found:
        return float(found[-1]), cycles
    found = DECK_CPU.findall(text)
    if found:
        return float(found[-1]), cycles
    return None, cycles


def uses_ngspice(log_path):
    try:
        with open(log_path + ".cmd") as handle:
            command = handle.read()
    except OSError:
        return True
    return "ngspice" in command or "python3 bench/" in command


def collect(folder):
    """{bench: (seconds, runs, runs without a figure, cycles)} for every run under folder/spec.

    signoff writes run.log for a deck and command.log for a command bench,
    each beside its .cmd file; the logs of a command bench's own ngspice runs
    lie deeper and have no .cmd, so they are not counted twice.
    """
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"{spec}: no run folders")
    benches = {}
    for bench in sorted(os.listdir(spec)):
        seconds, runs, missing, transistor, cycles = 0.0, 0, [], False, 0
        for here, _, files in os.walk(os.path.join(spec, bench)):
            logs = [name for name in ("run.log", "command.log") if name in files and name + ".cmd" in files]
            if not logs:
                continue
            log_path = os.path.join(here, logs[0])
            runs += 1
            value, run_cycles = run_seconds(log_path)
            cycles += run_cycles
            if value is not None:
                seconds += value
                transistor = True
            elif uses_ngspice(log_path):
                missing.append(os.path.relpath(log_path, folder))
        if runs:
            benches[bench] = (seconds if transistor else None, runs, missing, cycles)
    return benches


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of each configuration")
    parser.add_argument("--budget", type=float, default=180.0, help="CPU minutes for the whole check")
    parser.add_argument("--pending", help="the pending list, where a ci_time row makes a miss of the budget a listed one")
    args = parser.parse_args(argv)
    measured, counted, failed = 0.0, 0.0, False
    print(f"{'configuration':<14} {'bench':<12} {'runs':>5} {'CPU min':>9} {'cycles':>8} {'counted':>9}")
    for folder in args.folders:
        try:
            benches = collect(folder)
        except FileNotFoundError as err:
            print(f"cpu: {err}", file=sys.stderr)
            failed = True
            continue
        name = os.path.basename(os.path.normpath(folder))
        for bench, (seconds, runs, missing, cycles) in benches.items():
            minutes = (seconds or 0.0) / 60
            budget_minutes = cycles * CYCLE_SECONDS / 60 if cycles else minutes
            shown = "no ngspice" if seconds is None else f"{minutes:9.1f}"
            print(f"{name:<14} {bench:<12} {runs:>5} {shown:>9} {cycles or '':>8} {budget_minutes:9.1f}")
            measured += minutes
            counted += budget_minutes
            for path in missing:
                print(f"cpu: {path} gives no CPU figure", file=sys.stderr)
                failed = True
    print(f"CPU minutes, whole check: {measured:.1f} measured on this machine")
    print(f"CPU minutes, counted with modulator cycles at {CYCLE_SECONDS} s: {counted:.1f} (budget {args.budget:.0f})")
    if counted > args.budget:
        listed = args.pending is not None and ci_time_listed(args.pending)
        if listed is None:
            failed = True
        elif listed:
            print(f"cpu: the counted CPU is over the budget of {args.budget:.0f} minutes, "
                  f"a listed miss (ci_time in {args.pending})")
        else:
            print(f"cpu: the counted CPU is over the budget of {args.budget:.0f} minutes", file=sys.stderr)
            failed = True
    return 1 if failed else 0


def ci_time_listed(path):
    """True when the pending list has a ci_time row, None when the list cannot be read."""
    try:
        with open(path) as handle:
            return any(line.split()[:1] == ["ci_time"] for line in handle)
    except OSError as err:
        print(f"cpu: {err}", file=sys.stderr)
        return None


if __name__ == "__main__":
    sys.exit(main())
