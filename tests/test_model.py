"""Real-number model in Icarus with the calibration logic, and its parameter files."""

import os

import numpy as np
import pytest

from design import loop
from meas import density
from meas.sndr import sndr
from model import model

NOMINAL = os.path.join(os.path.dirname(__file__), "cases", "model_params_nominal.txt")
CODES = np.arange(-32, 32)
STEP_MV = 0.65


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return model.compile_model(str(folder)), str(folder)


@pytest.fixture
def nominal():
    return model.read_parameters(NOMINAL)


def with_offset(parameters, untrimmed_mv, **changes):
    return parameters.replace(offset_mv=untrimmed_mv + (CODES + 0.5) * STEP_MV, **changes)


def calibrate(compiled, parameters, name):
    vvp, folder = compiled
    run = model.run(vvp, parameters, folder, name, 60000, 11, cal_rise=8.5, after_done=0)
    assert run.rise("cal_done") is not None, "the calibration never finished"
    return run


# ideal loop against the behavioral loop of the design

def test_ideal_model_has_the_sndr_of_the_design_loop(compiled, nominal):
    vvp, folder = compiled
    ideal = nominal.replace(ota1_gain=1e7, ota1_ugf=1e13, ota2_gain=1e7, ota2_ugf=1e13, dac_delay=0.0,
                            comp_delay=0.0, noise=0.0, offset_mv=np.zeros(64))
    settle, length, phases = 1024, 65536, (0, 90)
    jobs = [(f"ideal{phase}", settle + length, 1,
             dict(source=model.Source(amplitude=0.25, frequency=250e3, phase=phase))) for phase in phases]
    runs = model.run_all(vvp, ideal, folder, jobs)
    modelled = sndr([2.0 * run.bits[settle:] - 1.0 for run in runs])

    k1, k2, k0, g = loop.map_loop(*loop.toolbox_ntf())
    _, peak = loop.simulate(k1, k2, k0, g, loop.tone_inputs(np.arange(2) * 45.0, 8192))
    scale = loop.X2_PEAK / peak[1]
    bits, _ = loop.simulate(scale * k1, scale * k2, scale * k0, g, loop.tone_inputs(phases, settle + length),
                            noise=0.0)
    designed = sndr([row[settle:] for row in bits])
    # two long records of one loop scatter by a few tenths of a dB with the phase
    assert modelled == pytest.approx(designed, abs=0.6)
    assert modelled > 57


# DC reading: scale and sign

@pytest.mark.parametrize("level", [0.125, -0.125])
def test_dc_input_reads_back_with_its_sign(compiled, nominal, level):
    vvp, folder = compiled
    silent = nominal.replace(offset_mv=np.zeros(64))
    run = model.run(vvp, silent, folder, "dc", 1024 + 16384, 2, source=model.Source(dc=level))
    read = density.input_mv(run.bits[1024:], nominal["vref"])
    # the loop's resonator leaves a gain error of 0.7%
    assert read == pytest.approx(level * 1e3, rel=0.015)


@pytest.mark.parametrize("vos, comparator", [(0.0, 0.0), (0.008, 0.0), (0.0, 0.02)])
def test_residual_is_the_conversion_offset(compiled, nominal, vos, comparator):
    # 2 mV is outside the zero-input dead zone, and 32768 cycles count to 0.04 mV
    vvp, folder = compiled
    shifted = nominal.replace(offset_mv=np.full(64, 2.0), ota1_vos=vos, comp_vos=comparator)
    run = model.run(vvp, shifted, folder, "offset", 1024 + 32768, 3)
    read = density.input_mv(run.bits[1024:], nominal["vref"])
    expected = model.residual_mv(shifted, 0)
    assert expected == pytest.approx(2.0 - 0.366 * comparator / 0.02, abs=0.005)
    # the loop's resonator leaves a gain error of 0.7%
    assert read == pytest.approx(expected * 0.993, abs=0.06)


# calibration inside the model

@pytest.mark.parametrize("untrimmed, expected", [(7.5, -12), (-13.2, 20)])
def test_calibration_trims_a_known_offset(compiled, nominal, untrimmed, expected):
    parameters = with_offset(nominal, untrimmed)
    run = calibrate(compiled, parameters, "cal")
    assert run.last("trim_code") == expected
    assert abs(parameters.offset_mv(expected)) < STEP_MV
    assert run.last("rc") == 3
    assert (run.rise("cal_done") - run.rise("cal_en")) * 1e-3 == pytest.approx(392.8, abs=0.5)


def test_calibration_sees_the_ota_offset_through_its_own_resistance(compiled, nominal):
    # With r_in_cal 5% under r_in_conv, 15 mV of OTA offset reads 0.79 mV
    # lower during the short, so the search ends one code higher.
    base = with_offset(nominal, 7.38, ota1_vos=0.015)
    assert calibrate(compiled, base, "cal_same").last("trim_code") == -12
    lower = base.replace(r_in_cal=9.5e3)
    assert calibrate(compiled, lower, "cal_lower").last("trim_code") == -11


def test_rc_tune_cancels_the_comparator_offset(compiled, nominal):
    vvp, folder = compiled
    slow = nominal.replace(rcm_tau=nominal["rcm_tau"] * 1.12, rcm_vos=0.02)
    run = model.run(vvp, slow, folder, "tune", 450, 1, cal_rise=8.5)
    counts = [count for count, _ in run.changes("rcm_count")]
    assert counts == model.tune_counts(slow)
    assert counts[0] > counts[1] + 5
    assert run.last("rc") == model.tune_code(slow, comparator_offset=0.0) == 1


# parameter files

def test_nominal_file_reads(nominal):
    assert nominal.corner == "tt" and nominal.sample == 0
    assert nominal.offset_mv(-32) == pytest.approx(-31.5 * STEP_MV)
    assert len(nominal["c1"]) == 8


def garble(tmp_path, edit):
    with open(NOMINAL) as handle:
        lines = handle.read().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return str(path)


def replace_line(name, text):
    return lambda lines: [text if line.split()[:1] == [name] else line for line in lines]


@pytest.mark.parametrize("edit, message", [
    (replace_line("r_g", "r_g 546k"), "not a number"),
    (replace_line("noise", "noise nan"), "not a finite number"),
    (lambda lines: [line for line in lines if not line.startswith("comp_vos")], "missing comp_vos"),
    (lambda lines: [" ".join(line.split()[:-1]) if line.startswith("offset_mv") else line for line in lines],
     "offset_mv needs 64 values, got 63"),
    (lambda lines: lines + ["vref 0.5"], "vref given twice"),
    (lambda lines: lines + ["ota3_gain 100"], "unknown parameter"),
    (replace_line("r_dac1", "r_dac1 -10e3"), "must be positive"),
    (replace_line("sample", "sample 1.5"), "whole number"),
    (replace_line("dac_delay", "dac_delay 5e-9"), "half a clock period"),
])
def test_garbled_parameter_file_fails(tmp_path, edit, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_parameters(garble(tmp_path, edit))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="No such file"):
        model.read_parameters(str(tmp_path / "absent.txt"))


def test_model_rejects_a_garbled_input(compiled, tmp_path):
    vvp, _ = compiled
    garbled = tmp_path / "garbled.in"
    garbled.write_text("fclk 128e6\nvcm 0.6\n")
    with pytest.raises(model.ModelError, match="expected vref"):
        model.finish(model.launch(vvp, str(garbled), str(tmp_path), "garbled", 100, 1))


@pytest.mark.parametrize("text, message", [("0101x10\n", "unknown bits"), ("01012\n", "other than bits"),
                                           ("0101\n", "4 samples, 5 expected")])
def test_garbled_stream_fails(tmp_path, text, message):
    path = tmp_path / "stream.bits"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.read_stream("stream", str(path), 5)


def test_missing_stream_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no bitstream"):
        model.read_stream("stream", str(tmp_path / "none.bits"), 5)
