import numpy as np
import pytest

from design import loop


def test_plain_loop_maps_to_the_known_coefficients():
    k1, k2, k0, g = loop.map_loop([1, 1], [0, 0])
    assert (k1, k2, k0, g) == pytest.approx((1.0, 2.0, 0.875, 0.0), abs=1e-9)


def test_sampled_loop_has_the_toolbox_ntf():
    zeros, poles = loop.toolbox_ntf()
    assert abs(np.angle(zeros[0])) * loop.CLOCK / (2 * np.pi) == pytest.approx(1.155e6, rel=0.01)
    coefficients = loop.map_loop(zeros, poles)
    frequencies = np.array([0.5e6, 2e6, 10e6, 40e6]) / loop.CLOCK
    z = np.exp(2j * np.pi * frequencies)
    expected = np.polyval(np.poly(zeros), z) / np.polyval(np.poly(poles), z)
    assert np.allclose(loop.loop_ntf(*coefficients, frequencies), expected, rtol=1e-9)


def test_resonator_sign_sets_the_notch():
    zeros, poles = loop.toolbox_ntf()
    k1, k2, k0, g = loop.map_loop(zeros, poles)
    notch = np.abs(np.angle(zeros[:1])) / (2 * np.pi)
    assert abs(loop.loop_ntf(k1, k2, k0, g, notch)[0]) < 1e-6
    assert abs(loop.loop_ntf(k1, k2, k0, -g, notch)[0]) > 5e-3


@pytest.mark.parametrize("zeros, poles", [
    ([1.1, 0.9], [0.2, 0.2]),
    ([1, 1, 1], [0, 0, 0]),
    ([1, np.nan], [0, 0]),
    ([1, 1], [1.2, 0.3]),
])
def test_garbled_ntf_fails(zeros, poles):
    with pytest.raises(ValueError):
        loop.map_loop(zeros, poles)


def test_margin_survives_a_whole_turn_of_phase_below_crossover():
    from meas import loopgain

    freq = np.logspace(3, 10, 141)
    plain = 1e3 / (1 + 1j * freq / 1e6) / (1 + 1j * freq / 1e9)
    turn = np.exp(2j * np.pi * np.clip(np.log10(freq / 1e3) / 2, 0, 1))
    crossover, margin = loopgain.margins(freq, plain)
    assert 50 < margin < 60
    assert loopgain.margins(freq, plain * turn) == pytest.approx((crossover, margin), rel=1e-6)
