#!/usr/bin/env python3
"""SNDR cost of the block budgets, on the behavioral loop of design/loop.py."""

import argparse
import math
import os
import sys

import numpy as np
from scipy.linalg import expm

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from design import loop  # noqa: E402
from meas.sndr import sndr  # noqa: E402

# rc code 7, the largest bank share: 0.448 of 1.248
BANK_SHARE = 0.448 / 1.248
# integ1 sees Rin + rsrc, Rdac1 and Rg in parallel at its virtual ground
R_VIRTUAL_GROUND = 1 / (1 / 10e3 + 1 / 10e3 + 1 / 546.1e3)


def leak(gain_db, resistance, capacitance):
    """Leak rate of an active-RC integrator with a finite OTA gain, per clock period."""
    return loop.PERIOD / (10 ** (gain_db / 20) * resistance * capacitance)


def periods(k1, k2, k0, g, leaks=(0.0, 0.0), delay=0.0, bank_tau=0.0, bank_share=BANK_SHARE):
    """State steps over the two parts of a period, before and after the DAC changes.

    The states are those of loop.sampled_loop, plus the voltage on each
    integrator's switched bank, which follows the integrator output through
    the bank switch (time constant bank_tau, in periods). The DAC changes
    half a period plus delay after x2 is sampled.
    """
    share = bank_share if bank_tau > 0 else 0.0
    pull = share / (1 - share) / bank_tau if bank_tau > 0 else 0.0
    a = np.zeros((4, 4))
    a[:2, :2] = [[-leaks[0], -g], [1.0, -leaks[1]]]
    a[:2, :2] /= 1 - share
    for k in range(2):
        a[k, k] -= pull
        a[k, 2 + k] = pull
        if bank_tau > 0:
            a[2 + k, k] = 1 / bank_tau
            a[2 + k, 2 + k] = -1 / bank_tau
    entry = np.zeros((4, 2))
    entry[:2, :] = np.eye(2) / (1 - share)
    dac = np.array([-k1 + g * k0, -k2])
    signal = np.array([k1, 0.0])
    steps = []
    for length in (0.5 + delay, 0.5 - delay):
        block = np.zeros((6, 6))
        block[:4, :4] = a * length
        block[:4, 4:] = entry * length
        full = expm(block)
        steps.append((full[:4, :4], full[:4, 4:] @ dac, full[:4, 4:] @ signal))
    return steps


def simulate(coefficients, inputs, seed=1, **budgets):
    """Bitstreams for rows of input samples (full scales, one a half period), with the loop's input noise."""
    k0 = coefficients[2]
    (step_a, dac_a, signal_a), (step_b, dac_b, signal_b) = periods(*coefficients, **budgets)
    rows, halves = inputs.shape
    sigma = loop.NOISE * math.sqrt(loop.CLOCK / 2) / loop.FULL_SCALE
    drive = inputs + np.random.default_rng(seed).normal(0, sigma, (rows, halves // 2)).repeat(2, axis=1)
    state = np.zeros((rows, 4))
    previous = np.ones(rows)
    bits = np.zeros((rows, halves // 2))
    for n in range(halves // 2):
        level = np.where(state[:, 1] - k0 * previous >= 0, 1.0, -1.0)
        bits[:, n] = level
        state = state @ step_a.T + np.outer(previous, dac_a) + np.outer(drive[:, 2 * n], signal_a)
        state = state @ step_b.T + np.outer(level, dac_b) + np.outer(drive[:, 2 * n + 1], signal_b)
        previous = level
    return bits


def scaled_coefficients():
    """k1, k2, k0 and g of the design, with x2 scaled as design/loop.py scales it."""
    k1, k2, k0, g = loop.map_loop(*loop.toolbox_ntf())
    _, peak = loop.simulate(k1, k2, k0, g, loop.tone_inputs([0.0, 45.0], 8192))
    scale = loop.X2_PEAK / peak[1]
    return scale * k1, scale * k2, scale * k0, g


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ota1-gain-db", type=float, default=50.9, help="lowest ota1 DC gain measured")
    parser.add_argument("--ota2-gain-db", type=float, default=40.0, help="ota2 DC gain")
    parser.add_argument("--register-ps", type=float, default=106.0, help="register delay after the falling clock edge")
    parser.add_argument("--bank-ps", type=float, default=175.0, help="bank switch Ron times its bank capacitance")
    parser.add_argument("--records", type=int, default=8)
    parser.add_argument("--length", type=int, default=16384)
    args = parser.parse_args(argv)

    coefficients = scaled_coefficients()
    r21 = loop.PERIOD / (coefficients[0] / (loop.PERIOD / (loop.R_TOTAL * loop.C1)) * loop.C2)
    leaks = (leak(args.ota1_gain_db, R_VIRTUAL_GROUND, loop.C1),
             leak(args.ota2_gain_db, 1 / (1 / r21 + coefficients[1] * loop.C2 / loop.PERIOD), loop.C2))
    delay = args.register_ps * 1e-12 / loop.PERIOD
    bank_tau = args.bank_ps * 1e-12 / loop.PERIOD
    cases = (
        ("ideal loop", {}),
        (f"ota DC gains {args.ota1_gain_db:g} and {args.ota2_gain_db:g} dB", {"leaks": leaks}),
        (f"register delay {args.register_ps:g} ps", {"delay": delay}),
        (f"bank Ron x C {args.bank_ps:g} ps on {BANK_SHARE:.0%} of C", {"bank_tau": bank_tau}),
        ("all of them", {"leaks": leaks, "delay": delay, "bank_tau": bank_tau}),
    )
    settle = loop.SETTLE
    inputs = loop.tone_inputs(np.arange(args.records) * 360.0 / args.records, settle + args.length)
    print(f"-6 dBFS tone, {args.records} records of {args.length} cycles at spread phases, estimated input noise")
    for name, budgets in cases:
        bits = simulate(coefficients, inputs, **budgets)
        figures = [sndr([row[settle:]]) for row in bits]
        print(f"{name:<44} sndr_db {np.mean(figures):6.2f} (records {min(figures):.2f} to {max(figures):.2f})")


if __name__ == "__main__":
    main()
