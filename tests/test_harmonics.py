import numpy as np
import pytest

from meas import harmonics


def tone_file(path, third, second=0.0, periods=3, per_period=256, tone=250e3):
    time = np.arange(periods * per_period) / (tone * per_period)
    phase = 2 * np.pi * tone * time
    value = 0.6 + 0.25 * np.sin(phase + 0.3) + 0.25 * third * np.sin(3 * phase) + 0.25 * second * np.cos(2 * phase)
    np.savetxt(path, np.column_stack([time, value]))
    return time, value


def test_harmonics_known_third(tmp_path):
    time, value = tone_file(tmp_path / "tone.txt", 1e-3, 1e-4)
    assert harmonics.harmonic_dbc(time, value, 250e3, 3, 2) == pytest.approx(-60.0, abs=0.01)
    assert harmonics.harmonic_dbc(time, value, 250e3, 2, 2) == pytest.approx(-80.0, abs=0.01)
    time, value = tone_file(tmp_path / "tone2.txt", 2e-3)
    assert harmonics.harmonic_dbc(time, value, 250e3, 3, 2) == pytest.approx(-53.98, abs=0.01)


def test_harmonics_main_prints(tmp_path, capsys):
    tone_file(tmp_path / "tone.txt", 1e-3)
    assert harmonics.main(["--folder", str(tmp_path)]) == 0
    assert "hd3_dbc = -60" in capsys.readouterr().out


def test_harmonics_refuses_bad_records(tmp_path):
    assert harmonics.main(["--folder", str(tmp_path)]) == 1
    (tmp_path / "tone.txt").write_text("0 0.6\n1e-9 garbled\n")
    assert harmonics.main(["--folder", str(tmp_path)]) == 1
    time, value = tone_file(tmp_path / "tone.txt", 1e-3)
    with pytest.raises(harmonics.MeasurementError):
        harmonics.harmonic_dbc(time, value, 260e3, 3, 2)
    with pytest.raises(harmonics.MeasurementError):
        harmonics.harmonic_dbc(time, value, 250e3, 3, 5)
