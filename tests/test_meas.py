import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from meas import density, loopgain, sinc2, sndr, trim
from meas.common import MeasurementError, read_bits

CASES = os.path.join(os.path.dirname(__file__), "cases")


# loop gain

def analytic_return_ratio(freq, gain):
    s = 2j * math.pi * freq
    load = 10e3 / (1 + s * 10e3 * 1e-12)
    return gain / (1 + s * 1e3 * 159e-12) * load / (100 + load)


def run_loop(folder, gain, name, case="tian_loop.sp"):
    with open(os.path.join(CASES, case)) as handle:
        deck = handle.read().replace(".param gain=1000", f".param gain={gain}")
    deck = deck.replace("tian_dm_", f"tian_{name}_")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    subprocess.run(["ngspice", "-b", path], cwd=folder, check=True, capture_output=True)


def test_loop_gain_matches_analytic(tmp_path):
    run_loop(tmp_path, 1000, "dm")
    freq, gain = loopgain.read_break(tmp_path, "dm")
    expected = analytic_return_ratio(freq, 1000)
    assert np.allclose(gain, expected, rtol=1e-3)
    crossover, margin = loopgain.margins(freq, gain)
    crossover_expected, margin_expected = loopgain.margins(freq, expected)
    assert crossover == pytest.approx(crossover_expected, rel=0.01)
    assert margin == pytest.approx(margin_expected, abs=0.5)
    assert 800e6 < crossover < 950e6 and 55 < margin < 68


def test_loop_gain_rising_from_below_one(tmp_path):
    run_loop(tmp_path, 1000, "dm", case="tian_integrator.sp")
    freq, gain = loopgain.read_break(tmp_path, "dm")
    s = 2j * math.pi * freq
    highpass = s * 1e-7 / (1 + s * 1e-7)
    expected = analytic_return_ratio(freq, 1000) * highpass
    assert abs(gain[0]) < 1
    assert np.allclose(gain, expected, rtol=1e-3)
    crossover, margin = loopgain.margins(freq, gain)
    assert crossover == pytest.approx(loopgain.margins(freq, expected)[0], rel=0.01)
    assert margin == pytest.approx(loopgain.margins(freq, expected)[1], abs=0.5)
    assert 800e6 < crossover < 950e6


def test_swapped_runs_do_not_pass_for_the_loop(tmp_path):
    run_loop(tmp_path, 1000, "dm")
    os.rename(tmp_path / "tian_dm_v.txt", tmp_path / "swap.txt")
    os.rename(tmp_path / "tian_dm_i.txt", tmp_path / "tian_dm_v.txt")
    os.rename(tmp_path / "swap.txt", tmp_path / "tian_dm_i.txt")
    freq, gain = loopgain.read_break(tmp_path, "dm")
    assert not np.allclose(gain, analytic_return_ratio(freq, 1000), rtol=0.1)


@pytest.mark.parametrize("names", [("dm_a", "dm_b"), ("dm_b", "dm_a")])
def test_worst_break_is_picked_in_either_order(tmp_path, names):
    run_loop(tmp_path, 1000, names[0])
    run_loop(tmp_path, 250, names[1])
    results, differential, _ = loopgain.measure(tmp_path)
    slow = results[names[1]]
    assert min(c for c, _ in differential) == slow[0]
    assert min(m for _, m in differential) == results[names[0]][1]
    assert results[names[0]][1] < slow[1]


def test_missing_run_fails(tmp_path, capsys):
    run_loop(tmp_path, 1000, "dm")
    os.remove(tmp_path / "tian_dm_i.txt")
    assert loopgain.main(["loop1", "--folder", str(tmp_path)]) == 1
    assert "no run i" in capsys.readouterr().err


def test_no_break_fails(tmp_path):
    assert loopgain.main(["loop1", "--folder", str(tmp_path)]) == 1


def test_garbled_run_fails(tmp_path):
    run_loop(tmp_path, 1000, "dm")
    with open(tmp_path / "tian_dm_v.txt", "a") as handle:
        handle.write("1e10 nan 3\n")
    assert loopgain.main(["loop1", "--folder", str(tmp_path)]) == 1


def test_printed_figures(tmp_path, capsys):
    run_loop(tmp_path, 1000, "dm")
    run_loop(tmp_path, 1000, "cm")
    assert loopgain.main(["loop1", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "\nugf_mhz = " in out and "\npm_deg = " in out and "\ncm_pm_deg = " in out


# trim steps

def write_sweep(path, values, codes=range(-32, 32)):
    with open(path / "trim_codes.txt", "w") as handle:
        for code, value in zip(codes, values):
            handle.write(f"{code} {value}\n")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("odd_code", [-20, 17])
def test_trim_steps(tmp_path, capsys, odd_code):
    values = []
    level = -20.5
    for code in range(-32, 32):
        values.append(level)
        level += 0.4 if code == odd_code else 0.65
    values[40] += 0.3  # one large step into code 8 and a small one out of it
    write_sweep(tmp_path, values)
    assert trim.main(["trim", "--folder", str(tmp_path), "--sweep"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["step_max_mv"] == pytest.approx(0.95)
    assert result["step_min_mv"] == pytest.approx(0.35)


def test_trim_non_monotonic_goes_negative(tmp_path, capsys):
    values = [0.65 * (code + 0.5) for code in range(-32, 32)]
    values[10], values[11] = values[11], values[10]
    write_sweep(tmp_path, values)
    assert trim.main(["trim", "--folder", str(tmp_path), "--sweep"]) == 0
    assert figures(capsys.readouterr().out)["step_min_mv"] == pytest.approx(-0.65)


def test_trim_in_offset_binary_order_fails(tmp_path):
    values = [0.65 * (code + 0.5) for code in range(-32, 32)]
    write_sweep(tmp_path, values, codes=list(range(0, 32)) + list(range(-32, 0)))
    assert trim.main(["trim", "--folder", str(tmp_path), "--sweep"]) == 1


def test_trim_missing_or_short_fails(tmp_path):
    assert trim.main(["trim", "--folder", str(tmp_path), "--sweep"]) == 1
    write_sweep(tmp_path, [0.0] * 63, codes=range(-32, 31))
    assert trim.main(["trim", "--folder", str(tmp_path), "--sweep"]) == 1
    with open(tmp_path / "trim_codes.txt", "w") as handle:
        handle.write("-32 x\n")
    assert trim.main(["trim", "--folder", str(tmp_path), "--sweep"]) == 1


def write_points(path, points):
    with open(path / "trim_ops.txt", "w") as handle:
        for u, value in points:
            handle.write(f"{u} {value}\n")


def group_values(shares, base=-20.0):
    return [base + sum(shares[k] for k in range(6) if (u >> k) & 1) for u in range(64)]


@pytest.mark.parametrize("order", [1, -1])
def test_trim_superposition_known_steps(tmp_path, capsys, order):
    shares = [0.65 * 2**k for k in range(6)]
    shares[4] = 0.65 * 16 + 0.2  # group 16 large: step into code -16 and code 16 grows, 15 into 16 shrinks
    values = group_values(shares)
    points = [(u, values[u]) for u in (0, 1, 2, 4, 8, 16, 32, 31, 63)][::order]
    write_points(tmp_path, points)
    assert trim.main(["trim", "--folder", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["step_max_mv"] == pytest.approx(0.85)
    assert result["step_min_mv"] == pytest.approx(0.65 * 32 - 0.65 * 31 - 0.2)
    assert result["range_mv"] == pytest.approx(0.65 * 63 + 0.2)
    assert result["superposition_error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_trim_superposition_wrong_group_goes_negative(tmp_path, capsys):
    shares = [0.65 * 2**k for k in range(6)]
    shares[4] = -shares[4]
    values = group_values(shares)
    write_points(tmp_path, [(u, values[u]) for u in (0, 1, 2, 4, 8, 16, 32, 31)])
    assert trim.main(["trim", "--folder", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["step_min_mv"] == pytest.approx(-0.65 * 31)
    assert result["step_max_mv"] == pytest.approx(0.65 * 33)


def test_trim_superposition_miss_fails(tmp_path):
    values = group_values([0.65 * 2**k for k in range(6)])
    points = [(u, values[u]) for u in (0, 1, 2, 4, 8, 16, 32)] + [(31, values[31] + 0.1)]
    write_points(tmp_path, points)
    assert trim.main(["trim", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("codes", [(0, 1, 2, 4, 8, 16, 32), (0, 1, 2, 4, 16, 32, 31), (0, 1, 2, 4, 8, 16, 32, 31, 31), (0, 1, 2, 4, 8, 16, 32, 64)])
def test_trim_superposition_bad_points_fail(tmp_path, codes):
    write_points(tmp_path, [(u, 0.65 * u) for u in codes])
    assert trim.main(["trim", "--folder", str(tmp_path)]) == 1


def test_trim_superposition_missing_or_garbled_fails(tmp_path):
    assert trim.main(["trim", "--folder", str(tmp_path)]) == 1
    with open(tmp_path / "trim_ops.txt", "w") as handle:
        handle.write("0 -20.5\n1 x\n")
    assert trim.main(["trim", "--folder", str(tmp_path)]) == 1


# SNDR

def noisy_tone(length, amplitude, sigma, seed):
    rng = np.random.default_rng(seed)
    n = np.arange(length)
    return amplitude * np.cos(2 * math.pi * 250e3 / 128e6 * n + 0.3) + rng.normal(0, sigma, length)


def expected_sndr(length, amplitude, sigma):
    # Hann: tone lobe 3 A^2 N^2 / 32, each noise bin sigma^2 3N/8
    noise_bins = int(2e6 * length / 128e6) - 1 - 3
    return 10 * math.log10(amplitude**2 * length / (4 * noise_bins * sigma**2))


def test_sndr_of_tone_in_white_noise():
    length = 65536
    value = sndr.sndr([noisy_tone(length, 0.5, 0.2, 1)])
    assert value == pytest.approx(expected_sndr(length, 0.5, 0.2), abs=0.4)


def test_sndr_pools_records():
    length = 2048
    records = [noisy_tone(length, 0.5, 0.05, seed) for seed in range(16)]
    value = sndr.sndr(records)
    assert value == pytest.approx(expected_sndr(length, 0.5, 0.05), abs=0.5)


def second_order_bits(length, amplitude):
    first = second = 0.0
    out = 1.0
    bits = []
    for n in range(length):
        u = amplitude * math.sin(2 * math.pi * 250e3 / 128e6 * n)
        first += u - out
        second += first - 2 * out
        out = 1.0 if second >= 0 else -1.0
        bits.append(int(out > 0))
    return bits


def test_sndr_of_ideal_second_order_bitstream(tmp_path, capsys):
    bits = second_order_bits(65536, 0.5)
    path = tmp_path / "bits.txt"
    path.write_text("".join(f"{bit}\n" for bit in bits))
    assert sndr.main([str(path)]) == 0
    value = figures(capsys.readouterr().out)["sndr_db"]
    assert 50 < value < 62
    inverted = tmp_path / "inverted.txt"
    inverted.write_text("".join(f"{1 - bit}\n" for bit in bits))
    assert sndr.main([str(inverted)]) == 0
    assert figures(capsys.readouterr().out)["sndr_db"] == pytest.approx(value)


def test_sndr_rejects_bad_records(tmp_path):
    assert sndr.main([str(tmp_path / "missing.txt")]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1\n0\n2\n")
    assert sndr.main([str(garbled)]) == 1
    short = tmp_path / "short.txt"
    short.write_text("1\n0\n" * 500)
    assert sndr.main([str(short)]) == 1  # 1000 samples put 250 kHz off a bin
    with pytest.raises(MeasurementError):
        sndr.sndr([[1.0] * 2048, [1.0] * 1024])


# density

def test_density_reads_back_the_input(tmp_path, capsys):
    path = tmp_path / "dout.txt"
    bits = ([1, 1, 0, 1, 0, 1, 1, 0] * 60)  # 5/8 ones
    path.write_text("".join(f"{n * 7.8e-9:.4e} {1.2 * bit:.3f}\n" for n, bit in enumerate(bits)))
    assert density.main([str(path), "--reference", "0.5", "--expected-mv", "120", "--last", "400", "--supply", "1.2"]) == 0
    assert figures(capsys.readouterr().out)["error_mv"] == pytest.approx(5.0)
    assert density.input_mv([0, 0, 1, 0, 1, 0, 0, 1], 0.5) == pytest.approx(-125.0)


def test_density_uses_the_last_samples(tmp_path, capsys):
    path = tmp_path / "dout.txt"
    path.write_text("0\n" * 100 + "1\n0\n" * 200)
    assert density.main([str(path), "--reference", "0.5", "--expected-mv", "0", "--last", "400"]) == 0
    assert figures(capsys.readouterr().out)["error_mv"] == pytest.approx(0.0)


def test_density_rejects_bad_records(tmp_path):
    path = tmp_path / "dout.txt"
    path.write_text("0 0.0\n1 0.6\n" * 300)
    assert density.main([str(path), "--reference", "0.5", "--expected-mv", "0", "--last", "400", "--supply", "1.2"]) == 1
    path.write_text("1\n0\n" * 100)
    assert density.main([str(path), "--reference", "0.5", "--expected-mv", "0", "--last", "400"]) == 1
    assert density.main([str(tmp_path / "none.txt"), "--reference", "0.5", "--expected-mv", "0", "--last", "4"]) == 1
    with pytest.raises(MeasurementError):
        read_bits(str(path.with_name("none.txt")))


# sinc2 read

def plain_loop_bits(level, length):
    """Ideal (1 - z^-1)^2 loop with a one-bit quantizer, DC input in units of half the reference."""
    first = second = 0.0
    bits = np.zeros(length, dtype=int)
    for n in range(length):
        out = 1.0 if second >= 0 else -1.0
        bits[n] = out > 0
        first += level - out
        second += first - out
    return bits


@pytest.mark.parametrize("length", [127, 159, 191])
@pytest.mark.parametrize("level", [-0.7071, -0.3, 0.0013, 0.1234, 0.4142])
def test_sinc2_reads_a_plain_loop(level, length):
    bits = plain_loop_bits(level, 50 + length)
    read = sinc2.read_mv(list(bits[50:]), 0.5)
    assert read == pytest.approx(level * 500, abs=0.54)


def test_sinc2_scale_and_sign(tmp_path, capsys):
    bits = plain_loop_bits(0.4142, 50 + 127)[50:]
    assert sinc2.read_mv(list(bits), 1.0) == pytest.approx(0.4142 * 1000, abs=1.1)
    assert sinc2.read_mv(list(1 - bits), 0.5) == pytest.approx(-0.4142 * 500, abs=0.54)
    path = tmp_path / "dout.txt"
    samples = plain_loop_bits(-0.3, 300)
    path.write_text("".join(f"{n * 7.8125e-9:.6e} {1.2 * bit:.3f}\n" for n, bit in enumerate(samples)))
    args = ["--reference", "0.5", "--start", "100", "--length", "191", "--supply", "1.2"]
    assert sinc2.main([str(path), "--expected-mv", "-150"] + args) == 0
    assert figures(capsys.readouterr().out)["error_mv"] < 0.54
    assert sinc2.main([str(path), "--expected-mv", "150"] + args) == 0
    assert figures(capsys.readouterr().out)["error_mv"] == pytest.approx(300, abs=0.6)


def test_sinc2_weights():
    taps = sinc2.weights(7)
    assert taps == pytest.approx([1 / 16, 2 / 16, 3 / 16, 4 / 16, 3 / 16, 2 / 16, 1 / 16])
    assert sum(sinc2.weights(127)) == pytest.approx(1.0)
    # a late one counts less than a middle one
    assert sinc2.read_mv([0] * 6 + [1], 0.5) == pytest.approx(-500 + 1000 / 16)
    assert sinc2.read_mv([0] * 3 + [1] + [0] * 3, 0.5) == pytest.approx(-500 + 1000 * 4 / 16)
    for length in (0, 1, 2, 128):
        with pytest.raises(MeasurementError):
            sinc2.weights(length)


def test_sinc2_rejects_bad_records(tmp_path):
    args = ["--reference", "0.5", "--start", "0", "--length", "127", "--expected-mv", "0"]
    assert sinc2.main([str(tmp_path / "none.txt")] + args) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1\n0\n2\n" * 60)
    assert sinc2.main([str(garbled)] + args) == 1
    short = tmp_path / "short.txt"
    short.write_text("1\n0\n" * 60)
    assert sinc2.main([str(short)] + args) == 1
    with pytest.raises(MeasurementError):
        sinc2.read_mv([1, 0, 2], 0.5)
