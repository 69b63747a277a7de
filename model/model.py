"""Parameter files and runs of the real-number model in Icarus."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "taufbsd_cal.sv"),
           os.path.join(ROOT, "model", "taufbsd_model.sv"),
           os.path.join(ROOT, "model", "taufbsd_top.sv")]

# name: number of values, and the range a value must lie in
NUMBERS = {
    "fclk": (1, "positive"),
    "vref": (1, "positive"),
    "vcm": (1, "positive"),
    "r_in_conv": (1, "positive"),
    "r_in_cal": (1, "positive"),
    "r_dac1": (1, "positive"),
    "r_g": (1, "positive"),
    "r_21": (1, "positive"),
    "r_dac2": (1, "positive"),
    "c1": (8, "positive"),
    "c2": (8, "positive"),
    "cd": (8, "positive"),
    "ota1_gain": (1, "positive"),
    "ota1_ugf": (1, "positive"),
    "ota2_gain": (1, "positive"),
    "ota2_ugf": (1, "positive"),
    "ota1_vos": (1, "any"),
    "offset_mv": (64, "any"),
    "comp_vos": (1, "any"),
    "comp_delay": (1, "not negative"),
    "dac_delay": (1, "not negative"),
    "rcm_tau": (1, "positive"),
    "rcm_vos": (1, "any"),
    "noise": (1, "not negative"),
}
NAMES = ("corner", "sample", *NUMBERS)


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    corner: str
    sample: int
    values: dict
    path: str = ""

    def __getitem__(self, name):
        return self.values[name]

    def offset_mv(self, code):
        """Conversion offset at signed trim code c, -32 to 31."""
        if not -32 <= code <= 31:
            raise ModelError(f"trim code {code} is outside -32..31")
        return self.values["offset_mv"][code + 32]

    def replace(self, **changes):
        values = dict(self.values)
        for name, value in changes.items():
            if name not in NUMBERS:
                raise ModelError(f"unknown parameter {name}")
            count, _ = NUMBERS[name]
            value = [float(v) for v in np.atleast_1d(value)]
            if len(value) != count:
                raise ModelError(f"{name} needs {count} values, got {len(value)}")
            values[name] = value if count > 1 else value[0]
        return Parameters(self.corner, self.sample, values)

    def write(self, path):
        """The parameter file in the contract's form."""
        lines = [f"corner {self.corner}", f"sample {self.sample}"]
        for name, (count, _) in NUMBERS.items():
            value = self.values[name]
            text = " ".join(f"{v:.10g}" for v in value) if count > 1 else f"{value:.10g}"
            lines.append(f"{name} {text}")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: '{text}' is not a finite number")
    return value


def read_parameters(path):
    """Parameters of one corner and sample, checked against the contract."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as err:
        raise ModelError(f"parameter file {path}: {err.strerror}") from err
    fields = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        name, values = words[0], words[1:]
        if name not in NAMES:
            raise ModelError(f"{where}: unknown parameter '{name}'")
        if name in fields:
            raise ModelError(f"{where}: {name} given twice")
        fields[name] = (where, values)
    missing = [name for name in NAMES if name not in fields]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")

    where, values = fields.pop("corner")
    if len(values) != 1:
        raise ModelError(f"{where}: corner needs one name")
    corner = values[0]
    where, values = fields.pop("sample")
    if len(values) != 1 or not values[0].isdigit():
        raise ModelError(f"{where}: sample needs one whole number, got '{' '.join(values)}'")
    sample = int(values[0])

    numbers = {}
    for name, (count, allowed) in NUMBERS.items():
        where, values = fields[name]
        if len(values) != count:
            raise ModelError(f"{where}: {name} needs {count} value{'s' if count > 1 else ''}, got {len(values)}")
        parsed = [_number(text, f"{where}: {name}") for text in values]
        for value in parsed:
            if allowed == "positive" and value <= 0 or allowed == "not negative" and value < 0:
                raise ModelError(f"{where}: {name} must be {allowed}, got {value:g}")
        numbers[name] = parsed if count > 1 else parsed[0]

    period = 1 / numbers["fclk"]
    if numbers["dac_delay"] >= period / 2:
        raise ModelError(f"{path}: dac_delay {numbers['dac_delay']:g} s is not within half a clock period")
    return Parameters(corner, sample, numbers, path)


def write_model_input(parameters, path):
    """The numbers in the order that taufbsd_model reads them, one a line."""
    lines = []
    for name, (count, _) in NUMBERS.items():
        value = parameters[name]
        for item in (value if count > 1 else [value]):
            lines.append(f"{name} {item:.17g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not installed")
    return path


def compile_model(run_dir):
    """Compile the model with the unchanged calibration logic into run_dir, once."""
    os.makedirs(run_dir, exist_ok=True)
    output = os.path.join(run_dir, "taufbsd_model.vvp")
    if os.path.exists(output) and os.path.getmtime(output) > max(os.path.getmtime(source) for source in SOURCES):
        return output
    command = [_tool("iverilog"), "-g2012", "-Wall", "-s", "taufbsd_top", "-o", output, *SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        if os.path.exists(output):
            os.remove(output)
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


@dataclass
class Run:
    name: str
    bits: np.ndarray
    events: list = field(default_factory=list)
    summary: dict = field(default_factory=dict)
    log: str = ""

    def changes(self, name):
        """(value, time in ns) of every change of an event."""
        return [(value, time) for event, value, time in self.events if event == name]

    def last(self, name):
        changes = self.changes(name)
        if not changes:
            raise ModelError(f"{self.name}: no {name} event")
        return changes[-1][0]

    def rise(self, name):
        """Time in ns of the first rise of a 0/1 event, or None."""
        for value, time in self.changes(name):
            if value == 1:
                return time
        return None


@dataclass
class Source:
    dc: float = 0.0
    amplitude: float = 0.0
    frequency: float = 0.0
    phase: float = 0.0


FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1fs\)$")


def parse_output(name, text):
    """Events and summary of a run's log. Any other line, but the closing $finish notice, is an error."""
    events, summary = [], {}
    for line in text.splitlines():
        words = line.split()
        if not words or FINISH.match(line.strip()):
            continue
        try:
            if words[0] == "event" and len(words) == 4:
                events.append((words[1], int(words[2]), float(words[3])))
                continue
            if words[0] == "summary" and len(words) == 3:
                summary[words[1]] = float(words[2])
                continue
        except ValueError:
            pass
        raise ModelError(f"{name}: cannot read '{line}'")
    return events, summary


def read_stream(name, path, samples):
    try:
        with open(path) as handle:
            text = handle.read().strip()
    except OSError as err:
        raise ModelError(f"{name}: no bitstream: {err.strerror}") from err
    unknown = sum(text.count(mark) for mark in "xXzZ")
    if unknown:
        raise ModelError(f"{name}: {unknown} unknown bits in the stream")
    if set(text) - {"0", "1"}:
        raise ModelError(f"{name}: the stream holds characters other than bits")
    bits = np.frombuffer(text.encode(), dtype=np.uint8).astype(np.int64) - ord("0")
    if samples is not None and len(bits) != samples:
        raise ModelError(f"{name}: {len(bits)} samples, {samples} expected")
    return bits


def start(vvp, parameters, run_dir, name, samples, seed, **options):
    """Start one vvp run on these parameters; finish() waits for it."""
    os.makedirs(run_dir, exist_ok=True)
    model_input = write_model_input(parameters, os.path.join(run_dir, f"{name}.in"))
    return launch(vvp, model_input, run_dir, name, samples, seed, **options)


def launch(vvp, model_input, run_dir, name, samples, seed, source=Source(), cal_rise=None, cal_fall=None,
           after_done=None, reset_end=4.5):
    """Start vvp on a model input file. Times are in clock periods from t = 0."""
    bits = os.path.join(run_dir, f"{name}.bits")
    if os.path.exists(bits):
        os.remove(bits)
    settings = {"samples": int(samples), "seed": int(seed), "reset_end": float(reset_end), "dc": float(source.dc),
                "amplitude": float(source.amplitude), "frequency": float(source.frequency),
                "phase": float(source.phase)}
    if cal_rise is not None:
        settings["cal_rise"] = float(cal_rise)
    if cal_fall is not None:
        settings["cal_fall"] = float(cal_fall)
    if after_done is not None:
        settings["after_done"] = int(after_done)
    command = [_tool("vvp"), "-n", vvp, f"+params={model_input}", f"+bits={bits}"]
    command += [f"+{key}={value!r}" for key, value in settings.items()]
    log = open(os.path.join(run_dir, f"{name}.log"), "w")
    process = subprocess.Popen(command, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    return name, run_dir, settings, log, process


def finish(handle):
    name, run_dir, settings, log, process = handle
    process.wait()
    log.close()
    with open(os.path.join(run_dir, f"{name}.log")) as stream:
        text = stream.read()
    if process.returncode != 0 or re.search(r"^(FATAL|ERROR)", text, re.M | re.I):
        raise ModelError(f"{name}: vvp failed (exit {process.returncode}), see {run_dir}/{name}.log\n{text[-2000:]}")
    events, summary = parse_output(name, text)
    for key, value in settings.items():
        if key != "samples" and not math.isclose(summary.get(f"setting_{key}", math.nan), value, rel_tol=1e-12):
            raise ModelError(f"{name}: the model ran with {key} {summary.get(f'setting_{key}')}, not {value}")
    if "samples" not in summary:
        raise ModelError(f"{name}: the run did not finish, see {run_dir}/{name}.log")
    samples = None if "after_done" in settings else settings["samples"]
    bits = read_stream(name, os.path.join(run_dir, f"{name}.bits"), samples)
    if len(bits) != summary["samples"]:
        raise ModelError(f"{name}: {len(bits)} samples written, {summary['samples']:.0f} reported")
    return Run(name, bits, events, summary, text)


def run(vvp, parameters, run_dir, name, samples, seed, **options):
    return finish(start(vvp, parameters, run_dir, name, samples, seed, **options))


def run_all(vvp, parameters, run_dir, jobs, parallel=2):
    """Runs given as (name, samples, seed, options), at most `parallel` at a time, results in order."""
    results, running = {}, []
    pending = list(jobs)
    try:
        while pending or running:
            while pending and len(running) < parallel:
                name, samples, seed, options = pending.pop(0)
                running.append(start(vvp, parameters, run_dir, name, samples, seed, **options))
            handle = running.pop(0)
            results[handle[0]] = finish(handle)
    finally:
        for handle in running:
            handle[4].kill()
            handle[4].wait()
            handle[3].close()
    return [results[job[0]] for job in jobs]


OVERRIDE = "TAUFBSD_MODEL_PARAMS"


def corner_parameters(run_dir):
    """Parameters of the bench's corner and sample from the block benches.

    While designing, TAUFBSD_MODEL_PARAMS may name a parameter file to use
    instead. CI never sets it, and the bench says when it was used.
    """
    override = os.environ.get(OVERRIDE)
    if override:
        print(f"model parameters from {OVERRIDE}={override}, not from the block benches")
        return read_parameters(override)
    try:
        from model import blocks
    except ImportError as err:
        raise ModelError(f"no block benches for the model parameters ({err})") from err
    return read_parameters(blocks.measure(run_dir))


LOGIC = os.path.join(ROOT, "rtl", "taufbsd_cal.sv")


def rc_thresholds():
    """The count thresholds of the RC table, from the logic's parameters."""
    with open(LOGIC) as handle:
        found = dict(re.findall(r"parameter int RC_THRESHOLD_(\d) *= *(\d+)", handle.read()))
    if sorted(found) != [str(index) for index in range(7)]:
        raise ModelError(f"{LOGIC}: RC thresholds 0 to 6 not found")
    return [int(found[str(index)]) for index in range(7)]


def tune_counts(parameters, comparator_offset=None):
    """Crossing counts of the four measurements, both directions twice, as the model makes them."""
    offset = parameters["rcm_vos"] if comparator_offset is None else comparator_offset
    period = 1 / parameters["fclk"]
    counts = []
    for direction in (0, 1, 0, 1):
        remaining = 0.5 - offset / parameters["vref"] if direction == 0 else 0.5 + offset / parameters["vref"]
        if remaining <= 0:
            counts.append(1)
        elif remaining >= 1:
            counts.append(255)
        else:
            crossing = parameters["rcm_tau"] * math.log(1 / remaining)
            counts.append(min(255, math.floor(crossing / period) + 1))
    return counts


def tune_code(parameters, comparator_offset=None):
    total = sum(tune_counts(parameters, comparator_offset))
    for code, threshold in enumerate(rc_thresholds()):
        if total >= threshold:
            return code
    return 7


def rc_error(parameters, code):
    """Rdac1 C1 at a bank code against the design's 10 kohm and 1.95 pF."""
    from design import loop

    return parameters["r_dac1"] * parameters["c1"][code] / (loop.R_TOTAL * loop.C1) - 1


def comparator_term_mv(parameters):
    """Input-referred offset of the quantizer's comparator, through Rg.

    The table is measured with x2 at zero. In the loop the comparator offset
    moves the mean of x2 by the same amount, and Rg turns that into a current
    at the first virtual ground, which Rdac1 reads as an input.
    """
    return -parameters["r_dac1"] / parameters["r_g"] * parameters["comp_vos"] * 1e3


def residual_mv(parameters, code):
    """Conversion offset at a trim code, signed, in mV."""
    return parameters.offset_mv(code) + comparator_term_mv(parameters)
