"""Model calibration: the whole start-up trim by the logic at this corner and mismatch sample, offset left and time taken."""

import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import model  # noqa: E402

RESET_END = 4.5  # clock periods from t = 0
CAL_RISE = 8.5
# A calibration still running after 600 us never finishes. One that ends
# between 450 and 600 us is printed and fails its row.
LIMIT_US = 600


def main():
    folder = os.environ["SIGNOFF_DIR"]
    seed = os.environ.get("SIGNOFF_SEED")
    if seed is None or not seed.lstrip("-").isdigit():
        print(f"cal_model: SIGNOFF_SEED is '{seed}', not a whole number", file=sys.stderr)
        return 1
    try:
        parameters = model.corner_parameters(folder)
        vvp = model.compile_model(folder)
        period_us = 1e6 / parameters["fclk"]
        samples = math.ceil(LIMIT_US / period_us)
        run = model.run(vvp, parameters, folder, "cal", samples, 1 + abs(int(seed)), cal_rise=CAL_RISE,
                        after_done=0, reset_end=RESET_END)
        start, done = run.rise("cal_en"), run.rise("cal_done")
        if start is None:
            raise model.ModelError("cal_en never rose")
        if done is None:
            raise model.ModelError(f"cal_done never rose within {LIMIT_US} us of cal_en")
        code = run.last("trim_code")
        rc = run.last("rc")
        counts = [count for count, _ in run.changes("rcm_count")]
        if len(counts) != 4:
            raise model.ModelError(f"the RC tune gave {len(counts)} crossing counts")
    except model.ModelError as err:
        print(f"cal_model: {err}", file=sys.stderr)
        return 1

    table = parameters.offset_mv(code)
    through_rg = model.comparator_term_mv(parameters)
    residual = model.residual_mv(parameters, code)
    untrimmed = (parameters.offset_mv(-1) + parameters.offset_mv(0)) / 2
    nominal = model.tune_code(parameters, comparator_offset=0.0)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model at {parameters.corner}, sample {parameters.sample}, noise seed {1 + abs(int(seed))}, "
          f"input noise {parameters['noise'] * 1e9:.1f} nV/rtHz (an estimate from .noise)")
    print(f"untrimmed offset {untrimmed:+.3f} mV, trim code {code}, table value there {table:+.3f} mV, "
          f"comparator offset through Rg {through_rg:+.3f} mV, residual {residual:+.3f} mV")
    print(f"rc code {rc} from crossing counts {' '.join(str(count) for count in counts)}, "
          f"{nominal} without the rcmeter comparator offset, RC error {model.rc_error(parameters, rc) * 100:+.1f}%")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"untrimmed_mv = {abs(untrimmed):.4g}")
    print(f"trim_code = {code}")
    print(f"rc_code = {rc}")
    print(f"time_us = {(done - start) * 1e-3:.2f}")
    print(f"offset_mv = {abs(residual):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
