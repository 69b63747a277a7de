"""Model SNDR: the logic tunes the RC, then eight 65,536-cycle records of a -6 dBFS 250 kHz tone at spread phases."""

import os
import resource
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas.common import MeasurementError  # noqa: E402
from meas.sndr import sndr  # noqa: E402
from model import model  # noqa: E402

# In clock periods from t = 0: reset until 4.5, cal_en from 8.5 until 440.5,
# which aborts the calibration once the RC tune is done at every corner and
# keeps its code, then 100 cycles before the record.
RESET_END = 4.5
CAL_RISE = 8.5
CAL_FALL = 440.5
SKIP = 540
RECORD = 65536
SHORT_RECORD = 2048
PHASES = [45 * index for index in range(8)]
TONE = 250e3
PARALLEL = 2


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        parameters = model.corner_parameters(folder)
        vvp = model.compile_model(folder)
        amplitude = parameters["vref"] / 2  # -6 dBFS, peak differential
        jobs = [(f"tone{phase}", SKIP + RECORD, 1 + index,
                 dict(source=model.Source(amplitude=amplitude, frequency=TONE, phase=phase),
                      cal_rise=CAL_RISE, cal_fall=CAL_FALL, reset_end=RESET_END))
                for index, phase in enumerate(PHASES)]
        runs = model.run_all(vvp, parameters, folder, jobs, PARALLEL)

        # every record must have run the whole tune before the abort
        codes = set()
        for run in runs:
            counts = [count for count, _ in run.changes("rcm_count")]
            tuned = run.rise("calsh")
            if len(counts) != 4 or tuned is None or tuned > CAL_FALL * 1e9 / parameters["fclk"]:
                raise model.ModelError(f"{run.name}: the RC tune did not finish before cal_en fell "
                                       f"(crossing counts {counts})")
            codes.add((run.last("rc"), tuple(counts)))
        if len(codes) != 1:
            raise model.ModelError(f"the records tuned to different rc codes: {sorted(codes)}")
        code, counts = codes.pop()

        levels = [2.0 * run.bits[SKIP:SKIP + RECORD] - 1.0 for run in runs]
        figures = [sndr([record]) for record in levels]
        short = sndr([levels[PHASES.index(phase)][:SHORT_RECORD] for phase in (0, 90)])
    except (model.ModelError, MeasurementError) as err:
        print(f"sndr_model: {err}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model at {parameters.corner}, sample {parameters.sample}, input noise {parameters['noise'] * 1e9:.1f} nV/rtHz "
          "(an estimate from .noise)")
    print(f"rc code used {code}, crossing counts {' '.join(str(count) for count in counts)}")
    for phase, figure in zip(PHASES, figures):
        print(f"tone phase {phase:3d} degrees: {figure:.2f} dB")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    # model cycles, which the CPU table must not count as transistor cycles
    print(f"model_cycles = {len(runs) * (SKIP + RECORD)}")
    print(f"rc_code = {code}")
    print(f"sndr_median_db = {statistics.median(figures):.4g}")
    print(f"model, two pooled 2048-cycle records at tone phases 0 and 90 degrees (the first 2048 cycles of those records): {short:.2f} dB")
    print(f"sndr_two_records_db = {short:.4g}")
    print(f"sndr_db = {min(figures):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
