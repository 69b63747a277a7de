import os

import pytest

from bench import cpu_minutes


def make_run(root, bench, corner, log, command="ngspice -b run.sp"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    name = "command.log" if command.startswith(("python3", "iverilog")) else "run.log"
    (folder / name).write_text(log)
    (folder / (name + ".cmd")).write_text(command)
    return folder


def test_sums_decks_and_commands(tmp_path):
    make_run(tmp_path, "loop1", "tt", "x\nTotal analysis time (seconds) = 30\n")
    make_run(tmp_path, "loop1", "ss_hot", "Total analysis time (seconds) = 90\n")
    folder = make_run(tmp_path, "modulator", "tt", "cpu_s = 600\ncycles = 1000\nsettle_us = 1.2\n", "python3 bench/modulator.py")
    (folder / "modulator").mkdir()
    (folder / "modulator" / "run.log").write_text("Total analysis time (seconds) = 590\n")
    benches = cpu_minutes.collect(str(tmp_path))
    assert benches["loop1"][0] == pytest.approx(120)
    assert benches["modulator"][0] == pytest.approx(600)
    assert benches["modulator"][3] == 1000
    assert benches["loop1"][3] == 0
    assert cpu_minutes.main([str(tmp_path)]) == 0


def test_counts_cycles_not_seconds(tmp_path, capsys):
    make_run(tmp_path, "loop1", "tt", "Total analysis time (seconds) = 120\n")
    make_run(tmp_path, "modulator", "tt", "cpu_s = 300\ncycles = 6000\n", "python3 bench/modulator.py")
    make_run(tmp_path, "modulator", "ss_hot", "cpu_s = 900\ncycles = 3000\n", "python3 bench/modulator.py")
    assert cpu_minutes.main([str(tmp_path), "--budget", "200"]) == 0
    out = capsys.readouterr().out
    assert "measured on this machine" in out and "22.0 measured" in out
    # 9000 cycles at 0.7 s plus 2 minutes of loop1
    assert "0.7 s: 107.0 (budget 200)" in out


def test_over_budget_fails(tmp_path):
    make_run(tmp_path, "modulator", "tt", "cpu_s = 60\ncycles = 20000\n", "python3 bench/modulator.py")
    assert cpu_minutes.main([str(tmp_path)]) == 1
    assert cpu_minutes.main([str(tmp_path), "--budget", "240"]) == 0


def test_over_budget_listed_in_pending(tmp_path, capsys):
    make_run(tmp_path, "modulator", "tt", "cpu_s = 60\ncycles = 20000\n", "python3 bench/modulator.py")
    pending = tmp_path / "pending"
    pending.write_text("integ2                 not drawn yet\nci_time                over the budget\n")
    assert cpu_minutes.main([str(tmp_path), "--pending", str(pending)]) == 0
    assert "a listed miss (ci_time in" in capsys.readouterr().out
    pending.write_text("ci_time_other          another row\nintegr ci_time         a reason naming ci_time\n")
    assert cpu_minutes.main([str(tmp_path), "--pending", str(pending)]) == 1
    assert cpu_minutes.main([str(tmp_path), "--pending", str(tmp_path / "absent")]) == 1


def test_ngspice_run_without_figure_fails(tmp_path):
    make_run(tmp_path, "trim", "tt", "no time here\n")
    assert cpu_minutes.main([str(tmp_path)]) == 1


def test_icarus_bench_is_not_counted(tmp_path):
    make_run(tmp_path, "logic", "tt", "failures = 0\n", "iverilog -g2012 x.sv")
    assert cpu_minutes.collect(str(tmp_path))["logic"][0] is None
    assert cpu_minutes.main([str(tmp_path)]) == 0


def test_missing_folder_fails(tmp_path):
    assert cpu_minutes.main([os.path.join(str(tmp_path), "absent")]) == 1
