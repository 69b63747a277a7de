"""Icarus testbenches of the calibration logic."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "taufbsd_cal.sv"
TB = ROOT / "tb"
MODELS = [ROOT / "model" / "taufbsd_model.sv"]
NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.txt"

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic benches cannot run")
    return path


def compile_bench(output, sources, options=()):
    command = [tool("iverilog"), "-g2012", "-Wall", *options, "-o", str(output)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def model_input(folder, parameters=NOMINAL):
    """The model's input from a parameter file, as the signoff bench writes it."""
    output = folder / "model_nominal.in"
    result = subprocess.run([sys.executable, str(TB / "model_input.py"), str(parameters), str(output)],
                            capture_output=True, text=True, cwd=ROOT)
    return result, output


def run_bench(vvp_file, *plusargs, with_model=True):
    if with_model:
        inputs, parameters = model_input(vvp_file.parent)
        assert inputs.returncode == 0, inputs.stdout + inputs.stderr
        plusargs = (f"+params={parameters}", *plusargs)
    result = subprocess.run([tool("vvp"), "-n", str(vvp_file), *plusargs],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    summaries = SUMMARY.findall(output)
    assert len(summaries) == 1, output
    passed, failed = (int(value) for value in summaries[0])
    assert result.returncode == 0 and failed == 0 and passed > 0, output
    return output


def figure(output, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)$", output, re.MULTILINE)
    assert match, f"{name} not printed"
    return float(match.group(1))


def test_offset_suite(tmp_path):
    vvp_file = compile_bench(tmp_path / "cal.vvp", [RTL, *MODELS, TB / "tb_taufbsd_cal.sv"])
    output = run_bench(vvp_file, "+suite=offset")
    assert figure(output, "failures") == 0
    assert figure(output, "cal_cycles") <= 57600
    assert figure(output, "worst_residual_mv") <= 0.8


def test_sequence_suite(tmp_path):
    vvp_file = compile_bench(tmp_path / "cal_short.vvp",
                             [RTL, *MODELS, TB / "tb_taufbsd_cal.sv"],
                             ["-DTB_COUNT_LEN=64"])
    output = run_bench(vvp_file, "+suite=sequence")
    assert figure(output, "failures") == 0


def test_reset(tmp_path):
    vvp_file = compile_bench(tmp_path / "reset.vvp", [RTL, TB / "tb_taufbsd_cal_reset.sv"])
    output = run_bench(vvp_file, with_model=False)
    assert figure(output, "unknowns") == 0


def test_unknown_suite_fails(tmp_path):
    vvp_file = compile_bench(tmp_path / "cal_short.vvp",
                             [RTL, *MODELS, TB / "tb_taufbsd_cal.sv"],
                             ["-DTB_COUNT_LEN=64"])
    _, parameters = model_input(tmp_path)
    result = subprocess.run([tool("vvp"), "-n", str(vvp_file), f"+params={parameters}", "+suite=none"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert SUMMARY.search(result.stdout).group(2) != "0"


def test_missing_parameter_file_fails(tmp_path):
    result, output = model_input(tmp_path, tmp_path / "absent.txt")
    assert result.returncode != 0 and "No such file" in result.stderr
    assert not output.exists()


def test_garbled_parameter_file_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(NOMINAL.read_text().replace("rcm_tau ", "rcm_tau x"))
    result, output = model_input(tmp_path, garbled)
    assert result.returncode != 0 and "rcm_tau" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("plusarg", [None, "absent.in", "garbled.in"])
def test_bench_without_model_input_fails(tmp_path, plusarg):
    vvp_file = compile_bench(tmp_path / "cal_short.vvp",
                             [RTL, *MODELS, TB / "tb_taufbsd_cal.sv"],
                             ["-DTB_COUNT_LEN=64"])
    (tmp_path / "garbled.in").write_text("fclk 128e6\nvcm 0.6\n")
    command = [tool("vvp"), "-n", str(vvp_file), "+suite=sequence"]
    if plusarg:
        command.append(f"+params={tmp_path / plusarg}")
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures = 0" not in result.stdout


@pytest.mark.parametrize("count_len", [8192, 512])
def test_cosim_build(tmp_path, count_len):
    compile_bench(tmp_path / "taufbsd_cal.vvp", [RTL],
                  ["-s", "taufbsd_cal", f"-Ptaufbsd_cal.COUNT_LEN={count_len}"])
