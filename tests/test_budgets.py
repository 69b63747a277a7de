import numpy as np
import pytest

from design import budgets, loop

COEFFICIENTS = (0.1754, 0.4053, 0.1808, 0.00321)


def test_no_budget_gives_the_design_loop():
    step, gain, dac, signal = loop.sampled_loop(*COEFFICIENTS)
    for part, dac_step, signal_step in budgets.periods(*COEFFICIENTS):
        assert np.allclose(part[:2, :2], step, atol=1e-12)
        assert np.allclose(dac_step[:2], gain @ dac, atol=1e-12)
        assert np.allclose(signal_step[:2], gain @ signal, atol=1e-12)


def test_register_delay_moves_the_dac_edge():
    early, late = budgets.periods(*COEFFICIENTS, delay=0.1)
    one = budgets.periods(*COEFFICIENTS)[0][0]
    assert np.allclose(early[0][:2, :2] @ late[0][:2, :2], one[:2, :2] @ one[:2, :2], atol=1e-12)
    assert not np.allclose(early[0], late[0])


def test_fast_bank_switch_is_the_ideal_integrator():
    ideal = budgets.periods(*COEFFICIENTS)[0]
    fast = budgets.periods(*COEFFICIENTS, bank_tau=1e-5)[0]
    slow = budgets.periods(*COEFFICIENTS, bank_tau=0.2)[0]
    assert np.allclose(fast[1][:2], ideal[1][:2], rtol=1e-3)
    assert not np.allclose(slow[1][:2], ideal[1][:2], rtol=1e-3)


def test_leak_of_a_finite_gain():
    assert budgets.leak(60.0, 1e3, loop.PERIOD / 1e3) == pytest.approx(1e-3)
    assert budgets.leak(40.0, 1e3, loop.PERIOD / 1e3) == pytest.approx(1e-2)


def test_bank_switch_costs_little_sndr():
    inputs = loop.tone_inputs([0.0, 90.0], 1024 + 4096)
    ideal = budgets.simulate(COEFFICIENTS, inputs)
    switched = budgets.simulate(COEFFICIENTS, inputs, bank_tau=0.02)
    assert ideal.shape == switched.shape == (2, 5120)
    assert np.mean(ideal == switched) > 0.5
