"""Whole modulator on transistors: start-up with the RC tune, dc staircase, agreement point, power and, at tt, the trim codes."""

import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from bench.deck import defined_cells, expand, finish, start, start_linked  # noqa: E402
from meas import sinc2  # noqa: E402
from meas.common import MeasurementError  # noqa: E402
from model import model  # noqa: E402

# With the extracted integ1, reltol = 2e-3 stopped with "timestep too small" at
# tt and ss_hot, and 1e-3 did not. A run that still stops is run once more at
# half the tolerance, and says so.
RELTOL = 1e-3
RELTOL_RETRY = 5e-4

# schedule in clock cycles from t = 0
RAMP_US = 1.0
TUNE_WINDOW = 440  # cal_en high; the slowest tune (ss_hot) ends 383 cycles after the rise
AFTER_ABORT = 112  # zero input after the abort, the last 100 cycles judge the start-up
SETTLE = 50
READ = 127  # sinc2 of two 64-cycle boxcars
STAIRCASE = (-0.75, 0.0, 0.75)
AGREE_FS = 0.25
# a step settles in about 20 cycles, as the staircase's 50 show
AGREE_SETTLE = 50
AGREE_COUNT = 400
TRIM_CODES = (-32, 0, 31)
CM_WINDOW = 100
# The model's density at +0.25 FS comes from a long record after the same
# reset and RC tune as the transistor run (FC10).
MODEL_RESET_END = 4.5
MODEL_CAL = (8.5, 440.5)
MODEL_SETTLE = 540
MODEL_RECORD = 65536
MODEL_SEED = 1
CM_BAND = 0.005
CM_FINAL_BAND = 0.030
DENSITY_BAND = 0.05

# The table of rtl/taufbsd_cal.sv: code m is chosen while the sum of the four
# counts is at least the threshold of m. Bank factor of code m is 0.80 + 0.064 m.
RC_THRESHOLDS = (305, 283, 263, 246, 231, 218, 206)

DECK = """modulator at {corner}
.include {header}
.include {netlist}
{fixture}
* supply, references and inputs ramp together over 1 us
vdd vdd 0 pwl(0 0 {ramp} {{vdd}})
vsp srcp 0 pwl({input_p})
vsn srcn 0 pwl({input_n})

xlogic clk reset cal_en dout rcm_trip t0 t1 t2 t3 t4 t5 c0 c1 c2 c3 c4 c5 rc0 rc1 rc2
+ calsh intrst rcm_run rcm_dir cal_done cal_logic
{trim}
* reset held through the ramp, cal_en up at once and dropped once the slowest tune is over
vreset reset 0 pwl(0 0 {ramp} {{vdd}} {{{release}*period}} {{vdd}} {{{release}*period+tedge}} 0)
vcal cal_en 0 pwl(0 0 {{{release}*period}} 0 {{{release}*period+tedge}} {{vdd}} {{{abort}*period}} {{vdd}} {{{abort}*period+tedge}} 0)

* KLU saves nothing here
.options method=gear reltol={reltol} abstol=1e-10 itl4=40 rshunt=1e12
.tran {{period}} {{{stop}*period}} 0 0.5n
.control
save v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(rcm_run) v(calsh) v(intrst)
+ v(rc0) v(rc1) v(rc2) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
+ v(vdd) i(vdd) v(vrefp_s) i(vrp) v(vrefn_s) i(vrn) v(ibias)
run
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
let rc = (v(rc0) gt {half}) + 2*(v(rc1) gt {half}) + 4*(v(rc2) gt {half})
let code = (v(t0) gt {half}) + 2*(v(t1) gt {half}) + 4*(v(t2) gt {half}) + 8*(v(t3) gt {half}) + 16*(v(t4) gt {half}) + 32*(v(t5) gt {half})
let power = -v(vdd)*i(vdd) - v(vrefp_s)*i(vrp) - v(vrefn_s)*i(vrn) + v(ibias)*{ibias}
let psupply = -v(vdd)*i(vdd)
set wr_singlescale
set wr_vecnames
wrdata wave.txt cm1 cm2 v(dout) v(rcm_run) v(calsh) v(intrst) rc code power psupply
.endc
.end
"""

# Trim values by the servo of the trim bench on integ1 with the transistor bias block
TRIM_DECK = """trim values of the first integrator at {corner}
.include {header}
.include {netlist}
{integ1}
vvdd vdd 0 {{vdd}}
vrp vrefp_s 0 {{vrefp}}
rrp vrefp_s vrefp 2
vrn vrefn_s 0 {{vrefn}}
rrn vrefn_s vrefn 2
ibias 0 ibias_s {{ibias}}
rbias_out ibias_s 0 10meg
rbias_pin ibias_s ibias 100
xbias ibias vrefp vrefn vcmi ib1 ib2 ibt vdd 0 bias
rib2 ib2 0 40k

* x1f and the DAC resistors held at vcm, the input servoed until x1 = 0
vvcm vcm 0 {{vcm}}
vx1fp x1fp 0 {{vcm}}
vx1fn x1fn 0 {{vcm}}
eservo servo 0 x1p x1n -1e4
esrcp srcp vcm servo 0 0.5
esrcn srcn vcm servo 0 -0.5
rsrcp inp srcp {{rsrc}}
rsrcn inn srcn {{rsrc}}
rdacp d1p vcm 100
rdacn d1n vcm 100

rcalsh calsh 0 1k
rintrst intrst 0 1k
ehigh high 0 vdd 0 1
rrc0 rc0 high 1k
rrc1 rc1 high 1k
rrc2 rc2 0 1k
et0 t0s 0 vdd 0 0
et1 t1s 0 vdd 0 0
et2 t2s 0 vdd 0 0
et3 t3s 0 vdd 0 0
et4 t4s 0 vdd 0 0
et5 t5s 0 vdd 0 0
rt0 t0 t0s 1k
rt1 t1 t1s 1k
rt2 t2 t2s 1k
rt3 t3 t3s 1k
rt4 t4 t4s 1k
rt5 t5 t5s 1k

xdut inp inn d1p d1n x1p x1n x1fp x1fn cms1 cms1 calsh intrst rc0 rc1 rc2
+ t0 t1 t2 t3 t4 t5 vcmi ib1 ibt vdd 0 x2p x2n integ1

* second integrator outputs at vcm, for Rg
rx2p x2p vcm 1k
rx2n x2n vcm 1k

.control
{alters}
.endc
.end
"""

TRIM_CODE = """alter et0 gain = {b0}
alter et1 gain = {b1}
alter et2 gain = {b2}
alter et3 gain = {b3}
alter et4 gain = {b4}
alter et5 gain = {b5}
op
let trim_mv = -(v(srcp) - v(srcn))*1000
let residual = abs(v(x1p) - v(x1n))
echo "trim value {code} $&trim_mv mV residual $&residual V"
"""


def ramp_references(text):
    """The fixture's references ramp with the supply."""
    for name, node, value in (("vrp", "vrefp_s", "vrefp"), ("vrn", "vrefn_s", "vrefn")):
        line = f"{name} {node} 0 {{{value}}}"
        if line not in text:
            raise SystemExit(f"modulator: bench/modulator.inc no longer holds '{line}'")
        text = text.replace(line, f"{name} {node} 0 pwl(0 0 {RAMP_US}u {{{value}}})")
    return text


class Schedule:
    """Times of the run in clock cycles."""

    def __init__(self, fclk, with_trim):
        self.ramp = round(RAMP_US * 1e-6 * fclk)
        self.release = self.ramp + 0.5
        self.abort = self.release + TUNE_WINDOW
        self.staircase = round(self.abort) + AFTER_ABORT
        cycle = self.staircase
        self.steps = []
        for level in STAIRCASE:
            self.steps.append((level, cycle, cycle + SETTLE + 1))
            cycle += SETTLE + READ
        self.agree = (cycle, cycle + AGREE_SETTLE + 1)
        cycle += AGREE_SETTLE + AGREE_COUNT
        self.trims = []
        if with_trim:
            for code in TRIM_CODES:
                self.trims.append((code, cycle, cycle + SETTLE + 1))
                cycle += SETTLE + READ
        self.stop = cycle + 1

    def inputs(self, sign):
        points = ["0 0", f"{RAMP_US}u {{vcm}}"]
        level = 0.0
        changes = [(cycle, new) for new, cycle, _ in self.steps] + [(self.agree[0], AGREE_FS)]
        if self.trims:
            changes.append((self.trims[0][1], 0.0))
        for cycle, new in changes:
            points.append(f"{{{cycle}*period}} {{vcm+({sign * level / 2:g})*(vrefp-vrefn)}}")
            points.append(f"{{{cycle}*period+tedge}} {{vcm+({sign * new / 2:g})*(vrefp-vrefn)}}")
            level = new
        return " ".join(points)

    def trim_drive(self):
        """Trim bits from the bench at tt, through 1 kohm with 100 ps edges like the logic's outputs."""
        if not self.trims:
            return "".join(f"rtb{k} t{k} tb{k} 1\n" for k in range(6))
        lines = ["* trim bits from the bench; the logic holds u = 32 throughout and its bits are only watched"]
        for k in range(6):
            level = (32 >> k) & 1
            points = [f"0 {{{level}*vdd}}"]
            for code, cycle, _ in self.trims:
                new = ((code + 32) >> k) & 1
                points.append(f"{{{cycle}*period}} {{{level}*vdd}}")
                points.append(f"{{{cycle}*period+100p}} {{{new}*vdd}}")
                level = new
            lines.append(f"vtb{k} tbs{k} 0 pwl({' '.join(points)})")
            lines.append(f"rtb{k} tbs{k} tb{k} 1k")
            lines.append(f"ct{k} t{k} 0 2f")
        return "\n".join(lines) + "\n"


def trim_values(text):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("trim value"):
            code, value, residual = int(fields[2]), float(fields[3]), float(fields[6])
            if residual > 1e-4:
                raise MeasurementError(f"the trim servo did not settle at code {code} ({residual:.3g} V left)")
            values[code] = value
    if sorted(values) != sorted(TRIM_CODES):
        raise MeasurementError(f"trim values for codes {sorted(values)} only")
    return values


def load_wave(path):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as err:
        raise MeasurementError(f"{path}: {err}") from err
    if data.ndim != 2 or data.shape[1] != 11:
        raise MeasurementError(f"{path}: expected 11 columns")
    names = ("time", "cm1", "cm2", "dout", "rcm_run", "calsh", "intrst", "rc", "code", "power", "psupply")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, signal, level):
    """Times of the rising and the falling crossings of level."""
    above = signal > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    rises, falls = [], []
    for index in edges:
        t0, t1, y0, y1 = time[index], time[index + 1], signal[index], signal[index + 1]
        moment = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
        (rises if y1 > y0 else falls).append(moment)
    return rises, falls


def average(time, signal, start, stop):
    grid = np.linspace(start, stop, 20001)
    values = np.interp(grid, time, signal)
    return float((values[1:] + values[:-1]).mean() / 2)


def rc_residual(counts, code):
    """RC error left at the chosen code, with the count of the nominal RC taken from the logic's table."""
    factors = [0.80 + 0.064 * m for m in range(8)]
    # each threshold sits at the geometric middle of two codes for a nominal count of about 63.5 a crossing
    nominal = np.mean([RC_THRESHOLDS[m] / 4 * np.sqrt(factors[m] * factors[m + 1]) / factors[3] for m in range(7)])
    return sum(counts) / (4 * nominal) * factors[code] / factors[3] - 1, nominal


def analyse(wave, schedule, period, vdd, vcm, reference, trims):
    time = wave["time"]
    half = vdd / 2
    figures = {}
    notes = []

    # bits at k T, where dout is steady
    samples = np.interp(np.arange(schedule.stop) * period, time, wave["dout"])
    undecided = np.nonzero(np.abs(samples / vdd - 0.5) < 0.25)[0]
    undecided = undecided[undecided > schedule.ramp + 20]
    if len(undecided):
        raise MeasurementError(f"dout undecided at cycle {undecided[0]}")
    bits = [int(level > half) for level in samples]

    # RC tune: four rcm_run pulses, each count one less than the cycles it was high
    rises, falls = crossings(time, wave["rcm_run"], half)
    widths = [fall - rise for rise, fall in zip(rises, falls)]
    counts = [round(width / period) - 1 for width in widths]
    rc_final = int(round(np.interp((schedule.abort + 4) * period, time, wave["rc"])))
    print(f"modulator: rcm_run pulses {len(widths)}, counts {counts}, sum {sum(counts)}")
    if len(widths) != 4 or falls[-1] > schedule.abort * period:
        raise MeasurementError("the RC tune did not finish its four counts before cal_en fell")
    tune_end = falls[-1] / period
    print(f"modulator: tune over at cycle {tune_end:.1f}, {tune_end - schedule.release:.1f} cycles after cal_en rose; cal_en fell at {schedule.abort}")
    expected = 7
    for m, threshold in enumerate(RC_THRESHOLDS):
        if sum(counts) >= threshold:
            expected = m
            break
    residual, nominal = rc_residual(counts, rc_final)
    print(f"modulator: rc code used {rc_final} (the table gives {expected}), RC error left {100 * residual:+.1f}% "
          f"against a nominal count of {nominal:.1f}")
    if rc_final != expected:
        raise MeasurementError(f"rc code {rc_final} does not follow the table ({expected})")
    figures["rc_code"] = rc_final
    for index, count in enumerate(counts):
        figures[f"rc_count{index}"] = count
    figures["rc_error_pct"] = round(100 * residual, 2)

    # calsh and intrst at the end of the tune, then the abort
    for name in ("calsh", "intrst"):
        up, down = crossings(time, wave[name], half)
        up = [t / period for t in up if t > (schedule.ramp + 5) * period]
        down = [t / period for t in down if t > (schedule.ramp + 5) * period]
        print(f"modulator: {name} rises at cycles {[round(float(t), 1) for t in up]}, falls at {[round(float(t), 1) for t in down]}")

    # common modes once a cycle just before the comparator decides at (k + 1/4) T
    cycles = np.arange(schedule.ramp, schedule.staircase)
    moments = (cycles + 0.25) * period - 100e-12
    cm1 = np.interp(moments, time, wave["cm1"])
    cm2 = np.interp(moments, time, wave["cm2"])
    final1 = cm1[-CM_WINDOW:].mean()
    final2 = cm2[-CM_WINDOW:].mean()
    outside = np.nonzero((np.abs(cm1 - final1) > CM_BAND) | (np.abs(cm2 - final2) > CM_BAND))[0]
    settled = cycles[outside[-1] + 1] if len(outside) else cycles[0]
    settle_us = (settled - schedule.ramp) * period * 1e6
    start_density = np.mean(bits[schedule.staircase - CM_WINDOW:schedule.staircase])
    print(f"modulator: final common modes x1 {final1:.4f} V, x2 {final2:.4f} V, density {start_density:.3f} over the last {CM_WINDOW} cycles at zero input")
    if len(outside):
        last = outside[-1]
        print(f"modulator: last sample outside {1e3 * CM_BAND:.0f} mV at cycle {cycles[last]}: x1 {1e3 * (cm1[last] - final1):+.1f} mV, x2 {1e3 * (cm2[last] - final2):+.1f} mV")
    before = cycles < tune_end - 1
    early = np.nonzero(before & ((np.abs(cm1 - final1) > CM_BAND) | (np.abs(cm2 - final2) > CM_BAND)))[0]
    if len(early):
        print(f"modulator: before the tune's end both common modes were within {1e3 * CM_BAND:.0f} mV of final "
              f"from {(cycles[early[-1] + 1] - schedule.ramp) * period * 1e6:.3f} us after the ramp")
    window = (tune_end - 2 < cycles) & (cycles < schedule.abort + 40)
    print(f"modulator: around the tune's end and the abort, x1 common mode {1e3 * (cm1[window] - final1).min():+.1f} to {1e3 * (cm1[window] - final1).max():+.1f} mV, "
          f"x2 {1e3 * (cm2[window] - final2).min():+.1f} to {1e3 * (cm2[window] - final2).max():+.1f} mV from final")
    with open("cm_samples.txt", "w") as handle:
        for cycle, first, second in zip(cycles, cm1, cm2):
            handle.write(f"{cycle} {first:.6f} {second:.6f}\n")
    if abs(final1 - vcm) > CM_FINAL_BAND or abs(final2 - vcm) > CM_FINAL_BAND:
        notes.append(f"no settle_us: a final common mode is more than {1e3 * CM_FINAL_BAND:.0f} mV from {vcm} V")
    elif abs(start_density - 0.5) > DENSITY_BAND:
        notes.append(f"no settle_us: the density at zero input is {start_density:.3f}, so the loop is not converting")
    else:
        figures["settle_us"] = round(settle_us, 4)

    # staircase through sinc2
    worst = 0.0
    for level, _, first in schedule.steps:
        read = sinc2.read_mv(bits[first:first + READ], reference)
        applied = level * reference * 1e3
        print(f"modulator: {level:+.2f} FS read {read:.3f} mV, applied {applied:.3f} mV, error {read - applied:+.3f} mV")
        worst = max(worst, abs(read - applied))
    figures["dc_error_mv"] = round(worst, 4)

    # agreement point, a plain count
    first = schedule.agree[1]
    counted = bits[first:first + AGREE_COUNT]
    figures["density_p25"] = round(sum(counted) / AGREE_COUNT, 5)
    print(f"modulator: +{AGREE_FS} FS: {sum(counted)} ones in {AGREE_COUNT} cycles")

    # power over the zero-input read
    _, _, first = schedule.steps[STAIRCASE.index(0.0)]
    span = (first * period, (first + READ) * period)
    figures["power_mw"] = round(1e3 * average(time, wave["power"], *span), 4)
    print(f"modulator: power at zero input {figures['power_mw']} mW, {1e3 * average(time, wave['psupply'], *span):.4f} mW of it from vdd")

    # trim codes against the values of the first integrator
    if schedule.trims:
        logic_code = int(round(np.interp(schedule.trims[0][1] * period, time, wave["code"])))
        print(f"modulator: the logic's own trim bits read u = {logic_code} before the bench's codes")
        if logic_code != 32:
            raise MeasurementError(f"the logic holds u = {logic_code}, not the 32 that the bench drives")
        worst = 0.0
        for code, _, first in schedule.trims:
            read = sinc2.read_mv(bits[first:first + READ], reference)
            print(f"modulator: trim code {code} read {read:.3f} mV, T(c) {trims[code]:.3f} mV, error {read - trims[code]:+.3f} mV")
            worst = max(worst, abs(read - trims[code]))
        figures["trim_error_mv"] = round(worst, 4)
    return figures, notes


def model_density(folder):
    """Ones density of the model at +0.25 FS on this corner's block parameters."""
    model_dir = os.path.join(folder, "model")
    parameters = model.corner_parameters(model_dir)
    vvp = model.compile_model(model_dir)
    source = model.Source(dc=AGREE_FS * parameters["vref"])
    run = model.run(vvp, parameters, model_dir, "agree", MODEL_SETTLE + MODEL_RECORD, MODEL_SEED, source=source,
                    cal_rise=MODEL_CAL[0], cal_fall=MODEL_CAL[1], reset_end=MODEL_RESET_END)
    print(f"modulator: model at +{AGREE_FS} FS, rc code {run.last('rc')}, trim code {run.last('trim_code')}, "
          f"{int(run.bits[MODEL_SETTLE:].sum())} ones in {MODEL_RECORD} cycles "
          f"(input noise {parameters['noise'] * 1e9:.1f} nV/rtHz, an estimate)")
    return float(run.bits[MODEL_SETTLE:].mean())


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    fclk = float(os.environ["SIGNOFF_FCLK"])
    period = 1 / fclk
    reference = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    with_trim = corner == "tt"
    schedule = Schedule(fclk, with_trim)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    provided = defined_cells(netlist)

    run_dir = os.path.join(folder, "modulator")
    deck = DECK.format(
        corner=corner, header=header, netlist=netlist, reltol="{reltol}",
        fixture=ramp_references(expand(os.path.join(root, "bench", "modulator.inc"), root, provided)),
        ramp=f"{RAMP_US}u", input_p=schedule.inputs(1), input_n=schedule.inputs(-1),
        trim=schedule.trim_drive(),
        release=schedule.release, abort=schedule.abort,
        stop=schedule.stop, half=vdd / 2, ibias=os.environ["SIGNOFF_IBIAS"])
    runs = [("modulator", run_dir) + start_linked(root, run_dir, deck.replace("{reltol}", str(RELTOL)))]
    cycles = schedule.stop

    if with_trim:
        trim_dir = os.path.join(folder, "trim")
        integ1 = ""
        if "integ1" not in provided:
            with open(os.path.join(root, "analog", "integ1.spice")) as handle:
                integ1 = handle.read()
        alters = "".join(TRIM_CODE.format(code=code, **{f"b{k}": ((code + 32) >> k) & 1 for k in range(6)})
                         for code in TRIM_CODES)
        trim_deck = TRIM_DECK.format(corner=corner, header=header, netlist=netlist, integ1=integ1, alters=alters)
        runs.append(("trim", trim_dir) + start(trim_dir, trim_deck))

    # the model runs while the transistors do
    try:
        density_model = model_density(folder)
    except (model.ModelError, MeasurementError) as err:
        print(f"modulator: model: {err}", file=sys.stderr)
        density_model = None

    texts = {}
    for name, path, log, process in runs:
        texts[name] = finish(name, path, log, process)
    if texts["modulator"] is None and stalled(run_dir):
        print(f"modulator: the run stopped on its time step at reltol {RELTOL}, run again at {RELTOL_RETRY}")
        log, process = start(run_dir, deck.replace("{reltol}", str(RELTOL_RETRY)))
        texts["modulator"] = finish("modulator", run_dir, log, process)
        cycles += schedule.stop
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"cpu_s = {cpu:.1f}")
    print(f"cycles = {cycles}")
    print(f"modulator: {cpu / cycles:.3f} s of CPU a cycle over all runs")
    if any(text is None for text in texts.values()):
        return 1

    try:
        trims = trim_values(texts["trim"]) if with_trim else {}
        for code, value in trims.items():
            print(f"modulator: T({code}) = {value:.3f} mV on the first integrator")
        os.chdir(run_dir)
        figures, notes = analyse(load_wave("wave.txt"), schedule, period, vdd,
                                 float(os.environ["SIGNOFF_VCM"]), reference, trims)
    except MeasurementError as err:
        print(f"modulator: {err}", file=sys.stderr)
        return 1
    if density_model is not None:
        figures["density_p25_model"] = round(density_model, 5)
        figures["agree_error_mv"] = round(abs(figures["density_p25"] - density_model) * 2 * reference * 1e3, 4)
    for note in notes:
        print(f"modulator: {note}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0 if density_model is not None else 1


def stalled(run_dir):
    with open(os.path.join(run_dir, "run.log")) as handle:
        return "imestep too small" in handle.read()


if __name__ == "__main__":
    sys.exit(main())
