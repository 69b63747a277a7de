import math

import numpy as np
import pytest

from meas.common import MeasurementError
from model import blocks, model

PERIOD = 1 / 128e6


# OTA fit

def single_pole_gain(frequency, dc, bandwidth):
    return dc / (1 + 1j * frequency * dc / bandwidth)


def test_single_pole_gives_back_gain_and_bandwidth():
    frequency = np.logspace(3, 10, 71)
    dc, bandwidth = blocks.single_pole(frequency, single_pole_gain(frequency, 1000, 1.2e9))
    assert dc == pytest.approx(1000, rel=0.01)
    assert bandwidth == pytest.approx(1.2e9, rel=0.01)


def test_single_pole_tells_half_the_bandwidth():
    frequency = np.logspace(3, 10, 71)
    _, bandwidth = blocks.single_pole(frequency, single_pole_gain(frequency, 300, 0.6e9))
    assert bandwidth == pytest.approx(0.6e9, rel=0.01)


def test_single_pole_rejects_a_swapped_sign():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(MeasurementError):
        blocks.single_pole(frequency, -single_pole_gain(frequency, 1000, 1.2e9))


def test_single_pole_rejects_a_flat_gain():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(MeasurementError):
        blocks.single_pole(frequency, np.full(len(frequency), 1000.0 + 0j))


# capacitors and time constants

def test_capacitance_of_a_known_capacitor():
    omega = 2 * math.pi * 1e6
    assert blocks.capacitance(1j * omega * 2e-12 * 0.3, 0.3, 1e6) == pytest.approx(2e-12, rel=1e-9)


def test_capacitance_rejects_a_swapped_sign():
    omega = 2 * math.pi * 1e6
    with pytest.raises(MeasurementError):
        blocks.capacitance(-1j * omega * 2e-12 * 0.3, 0.3, 1e6)


def bank_point(c1, c2, cd, frequency=1e6):
    """Pin currents and nodes of both integrators with ideal amplifiers, x1 and y2 swinging 0.2 V a side."""
    s = 2j * math.pi * frequency
    point = {name: 0j for name in blocks.AC_NAMES}
    point["v(x1p)"], point["v(x1n)"] = 0.2, -0.2
    current = s * c1 * 0.2
    point["i(vip)"], point["i(vin)"] = 0.6 * current, -0.6 * current
    point["i(vdn)"], point["i(vdp)"] = 0.4 * current, -0.4 * current
    point["v(y2p)"], point["v(y2n)"] = 0.1, -0.1
    point["v(dcp)"], point["v(dcn)"] = -0.5, 0.5
    into = s * c2 * 0.1
    cd_current = s * cd * 0.5
    point["i(vdcn)"], point["i(vdcp)"] = cd_current, -cd_current
    point["i(vy1p)"], point["i(vy1n)"] = into - cd_current, -(into - cd_current)
    return point


def test_bank_capacitances_of_ideal_integrators():
    c1, c2, cd = blocks.bank_capacitances(bank_point(2e-12, 0.5e-12, 0.09e-12), 1e6)
    assert c1 == pytest.approx(2e-12, rel=1e-9)
    assert c2 == pytest.approx(0.5e-12, rel=1e-9)
    assert cd == pytest.approx(0.09e-12, rel=1e-9)


def test_bank_capacitances_reject_outputs_of_the_wrong_sign():
    point = bank_point(2e-12, 0.5e-12, 0.09e-12)
    point["v(x1p)"], point["v(x1n)"] = -0.2, 0.2
    with pytest.raises(MeasurementError):
        blocks.bank_capacitances(point, 1e6)


def test_complete_bank_follows_bit_2():
    law = [1e-12 * (0.8 + 0.064 * m) for m in range(8)]
    values = blocks.complete_bank({code: law[code] for code in blocks.DIRECT_CODES})
    assert values == pytest.approx(law, rel=1e-12)
    blocks.check_bank("c1", values)
    with pytest.raises(MeasurementError):
        blocks.complete_bank({0: 1, 1: 2, 2: 3, 3: 4})


def test_check_bank_catches_a_falling_code():
    law = [1e-12 * (0.8 + 0.064 * m) for m in range(8)]
    law[5], law[6] = law[6], law[5]
    with pytest.raises(MeasurementError):
        blocks.check_bank("c1", law)


def test_time_constant_of_a_low_pass():
    omega = 2 * math.pi * 20e3
    assert blocks.time_constant(1 / (1 + 1j * omega * 711e-9), 20e3) == pytest.approx(711e-9, rel=1e-9)
    with pytest.raises(MeasurementError):
        blocks.time_constant(1 / (1 - 1j * omega * 711e-9), 20e3)


# offset and trim

def test_offset_values_sign_and_step():
    # a mean null of +2 mV needs +2 mV at the input, so the density is below 1/2
    step = 0.65e-3
    shares = [-step * 2 ** k for k in range(6)]
    base = 2e-3 + 31.5 * step
    values = blocks.offset_values(0.25 + base, -0.25 + base, shares, 0.25)
    expected = [(c + 0.5) * 0.65 - 2.0 for c in range(-32, 32)]
    assert values == pytest.approx(expected, abs=1e-9)


def test_offset_values_scale_by_the_reference_span():
    # nulls at +0.51 and -0.50 V: a mean of 5 mV over a half span of 0.505 V
    values = blocks.offset_values(0.51, -0.50, [0.0] * 6, 0.5)
    assert values[0] == pytest.approx(-5.0 * 0.5 / 0.505, rel=1e-9)


def test_offset_values_reject_nulls_that_are_not_full_scale_apart():
    with pytest.raises(MeasurementError):
        blocks.offset_values(0.25, -0.25, [0.0] * 6, 0.5)


# noise

def test_band_density_of_a_flat_spectrum():
    frequency = np.linspace(10e3, 2e6, 100)
    assert blocks.band_density(frequency, np.full(100, 40e-9)) == pytest.approx(40e-9, rel=1e-9)
    assert blocks.band_density(frequency, np.full(100, 80e-9)) == pytest.approx(80e-9, rel=1e-9)


def test_band_density_needs_the_whole_band():
    frequency = np.linspace(10e3, 1e6, 100)
    with pytest.raises(MeasurementError):
        blocks.band_density(frequency, np.full(100, 40e-9))


NOISE_LOG = """onoise_total = 3.0e-03
onoise_total_n.xdut.x1.nr1 = 1.0e-03
onoise_total_n.xdut.x1.nr1_body thermal noise = 1.0e-03
onoise_total_n.xdut.x2.nr1 = 1.0e-03
onoise_total_n.xdut.xota.m1 = 2.0e-03
"""


def test_noise_share_of_the_resistors():
    total, share, count = blocks.noise_share(NOISE_LOG)
    assert total == pytest.approx(3e-3)
    assert share == pytest.approx(math.sqrt(2) / 3)
    assert count == 2


def test_noise_share_needs_the_total_and_resistors():
    with pytest.raises(MeasurementError):
        blocks.noise_share(NOISE_LOG.replace("onoise_total = 3.0e-03\n", ""))
    with pytest.raises(MeasurementError):
        blocks.noise_share("onoise_total = 3.0e-03\nonoise_total_n.xdut.xota.m1 = 2.0e-03\n")


# comparators and register

def search_wave(trip, steps=blocks.SAR_STEPS, full_range=blocks.SAR_RANGE, vdd=1.2):
    """The bench servo of the search, stepping between 0.7 T and 1.1 T of each cycle."""
    time = np.linspace(0, (steps + 0.2) * PERIOD, 4000)
    servo = np.zeros_like(time)
    decision = np.zeros_like(time)
    level = 0.0
    for k in range(steps):
        decided = level > trip
        step = -full_range * 2.0 ** -(k + 1) if decided else full_range * 2.0 ** -(k + 1)
        phase = time / PERIOD - k
        share = np.clip((phase - 0.7) / 0.4, 0, 1)
        servo = np.where(phase >= 0.7, level + step * share, servo) if k else np.where(phase >= 0.7, step * share, 0.0)
        decision = np.where(phase >= 0.5, vdd if decided else 0.0, decision)
        level += step
    return time, servo, decision


def test_search_recovers_the_trip_point():
    for trip in (3.2e-3, -17.5e-3, 0.0):
        time, servo, decision = search_wave(trip)
        found = blocks.search_result(time, servo, decision, PERIOD, 1.2)
        assert found == pytest.approx(trip, abs=1.01 * blocks.SAR_RANGE * 2.0 ** -blocks.SAR_STEPS)


def test_search_rejects_an_undecided_comparator():
    time, servo, decision = search_wave(3.2e-3)
    decision[(time > 4.55 * PERIOD) & (time < 4.8 * PERIOD)] = 0.6
    with pytest.raises(MeasurementError):
        blocks.search_result(time, servo, decision, PERIOD, 1.2)


def test_search_ends_at_a_late_undecided_decision():
    # still regenerating at decision 8: the trip lies within that step
    time, servo, decision = search_wave(3.2e-3)
    decision[(time > 8.55 * PERIOD) & (time < 8.8 * PERIOD)] = 0.6
    found = blocks.search_result(time, servo, decision, PERIOD, 1.2)
    assert found == pytest.approx(3.2e-3, abs=blocks.SAR_RANGE * 2.0 ** -8)


def test_search_rejects_a_servo_that_does_not_follow():
    time, servo, decision = search_wave(3.2e-3)
    with pytest.raises(MeasurementError):
        blocks.search_result(time, -servo, decision, PERIOD, 1.2)


def test_search_rejects_a_trip_point_out_of_range():
    time, servo, decision = search_wave(0.2)
    with pytest.raises(MeasurementError):
        blocks.search_result(time, servo, decision, PERIOD, 1.2)


def edge(time, moment, rising, vdd=1.2, width=30e-12):
    shape = np.clip((time - moment) / width + 0.5, 0, 1)
    return vdd * (shape if rising else 1 - shape)


def test_delays_of_known_edges():
    time = np.linspace(0, 2.4 * PERIOD, 20000)
    clock = np.where(time < PERIOD, edge(time, 0.5 * PERIOD, True), edge(time, PERIOD, False))
    clock = np.where(time < 1.5 * PERIOD, clock, edge(time, 1.5 * PERIOD, True))
    clock = np.where(time < 2 * PERIOD, clock, edge(time, 2 * PERIOD, False))
    decision = np.where(time < 1.2 * PERIOD, edge(time, 0.5 * PERIOD + 200e-12, True),
                        edge(time, 1.5 * PERIOD + 300e-12, False))
    dac = 0.35 + 0.5 * np.where(time < 1.6 * PERIOD, edge(time, PERIOD + 100e-12, True, 1.0),
                                edge(time, 2 * PERIOD + 120e-12, False, 1.0))
    wave = {"time": time, "v(clk)": clock, "v(xq.q)": decision, "v(d1p)": dac}
    comp, dac_delay, _, _ = blocks.delays(wave, PERIOD, 1.2, 0.6)
    assert comp == pytest.approx(250e-12, abs=2e-12)
    assert dac_delay == pytest.approx(110e-12, abs=2e-12)
    wave["v(xq.q)"] = 1.2 - decision
    with pytest.raises(MeasurementError):
        blocks.delays(wave, PERIOD, 1.2, 0.6)


# ngspice files

def test_read_complex_and_real(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a) i(v1) i(v1)\n 1e6 0.5 -0.25 1e-6 2e-6\n")
    columns = blocks.read_complex(str(path), ["v(a)", "i(v1)"])
    assert columns["v(a)"][0] == 0.5 - 0.25j
    assert columns["i(v1)"][0] == 1e-6 + 2e-6j
    op = tmp_path / "op.txt"
    op.write_text(" vdd b_null b_x1d\n 1.2 0.51 2e-5\n")
    assert blocks.read_real(str(op), ["b_null"])["b_null"][0] == 0.51


def test_ngspice_files_that_must_fail(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.read_rows(str(tmp_path / "missing.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency v(a) v(a)\n 1e6 0.5 x\n")
    with pytest.raises(MeasurementError):
        blocks.read_complex(str(garbled), ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text(" frequency v(a) v(a)\n 1e6 0.5\n")
    with pytest.raises(MeasurementError):
        blocks.read_complex(str(short), ["v(a)"])
    unknown = tmp_path / "unknown.txt"
    unknown.write_text(" frequency v(a) v(a)\n 1e6 0.5 0.1\n")
    with pytest.raises(MeasurementError):
        blocks.read_complex(str(unknown), ["v(b)"])
    infinite = tmp_path / "infinite.txt"
    infinite.write_text(" vdd b_null\n 1.2 nan\n")
    with pytest.raises(MeasurementError):
        blocks.read_real(str(infinite), ["b_null"])
    empty = tmp_path / "empty.txt"
    empty.write_text(" vdd b_null\n")
    with pytest.raises(MeasurementError):
        blocks.read_real(str(empty), ["b_null"])


def test_nodesets_leave_out_device_nodes(tmp_path):
    names = ["vdd"] + [f"n{k}" for k in range(60)] + ["n.xdut.m1#GP", "edq#branch"]
    path = tmp_path / "op.txt"
    path.write_text(" " + " ".join(names) + "\n " + " ".join(["0.6"] * len(names)) + "\n")
    text = blocks.nodesets(str(path))
    assert ".nodeset v(n59)=0.6" in text
    assert "#" not in text


# the parameter file

def nominal_values():
    values = {"corner": "tt", "sample": 0, "fclk": 128e6, "vref": 0.5, "vcm": 0.6,
              "r_in_conv": 10e3, "r_in_cal": 10e3, "r_dac1": 10e3, "r_g": 546e3, "r_21": 35.7e3, "r_dac2": 38.6e3,
              "c1": [1.95e-12 * (0.8 + 0.064 * m) / 0.992 for m in range(8)],
              "c2": [0.5e-12 * (0.8 + 0.064 * m) / 0.992 for m in range(8)],
              "cd": [0.0905e-12 * (0.8 + 0.064 * m) / 0.992 for m in range(8)],
              "ota1_gain": 1000.0, "ota1_ugf": 1.2e9, "ota2_gain": 300.0, "ota2_ugf": 600e6, "ota1_vos": 1e-3,
              "offset_mv": [(c + 0.5) * 0.65 for c in range(-32, 32)],
              "comp_vos": 2e-3, "comp_delay": 200e-12, "dac_delay": 106e-12, "rcm_tau": 711e-9, "rcm_vos": -1e-3,
              "noise": 41e-9}
    return values


def test_parameter_file_round_trip(tmp_path):
    # written here, read by the model's own reader
    path = blocks.write_parameters(str(tmp_path / "params.txt"), nominal_values(), ["made by the test"])
    values = model.read_parameters(path)
    assert values.corner == "tt"
    assert values.sample == 0
    assert values.offset_mv(0) == pytest.approx(0.325)
    assert values["c1"][3] == pytest.approx(1.95e-12)
    blocks.check(nominal_values())


def test_check_catches_a_factor_of_two():
    values = nominal_values()
    values["r_in_conv"] *= 2
    with pytest.raises(MeasurementError):
        blocks.check(values)
    values = nominal_values()
    values["c2"] = [2 * value for value in values["c2"]]
    with pytest.raises(MeasurementError):
        blocks.check(values)


def test_parameter_files_that_must_fail(tmp_path):
    good = blocks.write_parameters(str(tmp_path / "good.txt"), nominal_values(), ["x"])
    text = open(good).read()
    cases = {
        "unknown": text + "gain 3\n",
        "missing": text.replace("noise ", "# noise "),
        "count": text.replace("vcm 0.6", "vcm 0.6 0.7"),
        "twice": text + "vcm 0.6\n",
        "nan": text.replace("vcm 0.6", "vcm nan"),
        "garbled": text.replace("vcm 0.6", "vcm 0.6V"),
    }
    for name, content in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(content)
        with pytest.raises(model.ModelError):
            model.read_parameters(str(path))
    values = nominal_values()
    values["c1"] = values["c1"][:7]
    with pytest.raises(MeasurementError):
        blocks.write_parameters(str(tmp_path / "short.txt"), values, ["x"])


def test_corner_needs_signoff_environment():
    with pytest.raises(MeasurementError):
        blocks.Corner({"SIGNOFF_CORNER": "tt"})
    with pytest.raises(MeasurementError):
        blocks.Corner({"SIGNOFF_CORNER": "nokit", "SIGNOFF_HEADER": "/nonexistent", "SIGNOFF_NETLIST": "/nonexistent",
                       "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_VCM": "0.6", "SIGNOFF_VREFP": "0.85",
                       "SIGNOFF_VREFN": "0.35", "SIGNOFF_FCLK": "128e6", "SIGNOFF_RSRC": "500"})
