"""Transistor SNDR: two 2048-cycle records at tone phases 0 and 90 degrees, run in parallel, spectra pooled, beside the ideal loop."""

import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from bench.deck import defined_cells, expand, finish, start_linked  # noqa: E402
from design import loop  # noqa: E402
from meas import sndr  # noqa: E402
from meas.common import MeasurementError  # noqa: E402
from model import model  # noqa: E402

# cycles: reset, RC tune, abort and 100 cycles of settling. The tune ends 330
# cycles after cal_en rises at tt, and this bench runs at tt only.
ABORT = 380.5
SETTLE = 480
RECORD = 2048

DECK = """sndr record at tone phase {phase} degrees
.include {header}
.include {netlist}
{fixture}
vdd vdd 0 {{vdd}}
xlogic clk reset cal_en dout rcm_trip t0 t1 t2 t3 t4 t5 c0 c1 c2 c3 c4 c5 rc0 rc1 rc2
+ calsh intrst rcm_run rcm_dir cal_done cal_logic

* -6 dBFS tone at 250 kHz, 0.25 V peak differential
.param amplitude={{0.25*(vrefp-vrefn)/0.5}}
vsp srcp 0 sin({{vcm}} {{amplitude/2}} 250k 0 0 {phase})
vsn srcn 0 sin({{vcm}} {{-amplitude/2}} 250k 0 0 {phase})
rtb0 t0 tb0 1
rtb1 t1 tb1 1
rtb2 t2 tb2 1
rtb3 t3 tb3 1
rtb4 t4 tb4 1
rtb5 t5 tb5 1

* reset, then an RC tune that cal_en aborts once the tune is done
vreset reset 0 pwl(0 {{vdd}} {{4.5*period}} {{vdd}} {{4.5*period+tedge}} 0)
vcal cal_en 0 pwl(0 0 {{8.5*period}} 0 {{8.5*period+tedge}} {{vdd}} {{{abort}*period}} {{vdd}} {{{abort}*period+tedge}} 0)

* the shunt gives the bank plates behind open switches a DC path
.options method=gear reltol=1e-3 abstol=1e-10 itl4=40 rshunt=1e12
.tran {{period}} {{{stop}*period}} 0 0.5n
.control
save v(dout) v(rc0) v(rc1) v(rc2)
run
let code = (v(rc0)[length(v(rc0))-1] gt 0.6) + 2*(v(rc1)[length(v(rc1))-1] gt 0.6) + 4*(v(rc2)[length(v(rc2))-1] gt 0.6)
echo "rc code used $&code"
linearize v(dout)
wrdata dout.txt v(dout)
.endc
.end
"""


def model_sndr(folder):
    """The model's figure for the same two records, phases and schedule, on this corner's block parameters."""
    model_dir = os.path.join(folder, "model")
    parameters = model.corner_parameters(model_dir)
    vvp = model.compile_model(model_dir)
    # the noise seeds of the sndr bench's records at these phases
    jobs = [(f"tone{phase}", SETTLE + RECORD, seed,
             dict(source=model.Source(amplitude=parameters["vref"] / 2, frequency=250e3, phase=phase),
                  cal_rise=8.5, cal_fall=ABORT, reset_end=4.5))
            for phase, seed in ((0, 1), (90, 3))]
    runs = model.run_all(vvp, parameters, model_dir, jobs)
    print(f"sndr_tr: model rc code {runs[0].last('rc')}, input noise {parameters['noise'] * 1e9:.1f} nV/rtHz (an estimate)")
    return sndr.sndr([2.0 * run.bits[SETTLE:] - 1.0 for run in runs])


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    provided = defined_cells(os.environ["SIGNOFF_NETLIST"])
    runs = []
    for phase in (0, 90):
        run_dir = os.path.join(folder, f"phase{phase}")
        deck = DECK.format(phase=phase, header=os.environ["SIGNOFF_HEADER"],
                           netlist=os.environ["SIGNOFF_NETLIST"], fixture=expand(os.path.join(root, "bench", "modulator.inc"), root, provided),
                           stop=SETTLE + RECORD, abort=ABORT)
        runs.append((phase, run_dir) + start_linked(root, run_dir, deck))
    try:
        figure_model = model_sndr(folder)
    except (model.ModelError, MeasurementError) as err:
        print(f"sndr_tr: model: {err}", file=sys.stderr)
        figure_model = None
    texts = {phase: finish(f"sndr_tr phase {phase}", run_dir, log, process) for phase, run_dir, log, process in runs}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"cycles = {len(runs) * (SETTLE + RECORD)}")
    for phase, text in texts.items():
        for line in (text or "").splitlines():
            if line.startswith("rc code used"):
                print(f"sndr_tr phase {phase}: {line}")
    if any(text is None for text in texts.values()) or figure_model is None:
        return 1

    # the noiseless loop of the design NTF, same tone, phases and lengths
    print(f"sndr_ideal_db = {loop.ideal_sndr((0, 90), SETTLE, RECORD):.4g}")
    print(f"sndr_model_db = {figure_model:.4g}")
    return sndr.main([os.path.join(folder, f"phase{phase}", "dout.txt") for phase in (0, 90)]
                     + ["--supply", os.environ["SIGNOFF_VDD"], "--skip", str(SETTLE), "--length", str(RECORD)])


if __name__ == "__main__":
    sys.exit(main())
