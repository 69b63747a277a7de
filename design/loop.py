#!/usr/bin/env python3
"""Loop coefficients and component values of the modulator, checked by a behavioral run."""

import math
import os
import sys

import numpy as np
from pydsm.delsig import synthesizeNTF
from scipy.linalg import expm
from scipy.signal import lfilter

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas.sndr import sndr  # noqa: E402

CLOCK = 128e6
PERIOD = 1 / CLOCK
OSR = 32
OUT_OF_BAND_GAIN = 2.5
FULL_SCALE = 0.5  # V differential, also vrefp - vrefn

R_TOTAL = 10e3  # Rin + rsrc, and Rdac1
C1 = 1.95e-12  # rc code 3, tau1 = 2.5 T
C2 = 0.5e-12
X2_PEAK = 1.0  # x2 at a -6 dBFS tone, in full scales (0.25 V a side)

NOISE = 41e-9  # V/sqrt(Hz), input-referred estimate
TONE = 250e3
RECORD = 65536
SETTLE = 1024


def toolbox_ntf():
    zeros, poles, _ = synthesizeNTF(2, OSR, 1, OUT_OF_BAND_GAIN, 0)
    return np.asarray(zeros), np.asarray(poles)


def check_ntf(zeros, poles):
    zeros, poles = np.asarray(zeros, complex), np.asarray(poles, complex)
    if zeros.shape != (2,) or poles.shape != (2,) or not np.all(np.isfinite(np.r_[zeros, poles])):
        raise ValueError("a second-order NTF needs two finite zeros and two finite poles")
    if not np.allclose(np.abs(zeros), 1, atol=1e-6) or abs(zeros[0] - np.conj(zeros[1])) > 1e-9:
        raise ValueError("the NTF zeros must be a conjugate pair on the unit circle")
    if np.any(np.abs(poles) >= 1):
        raise ValueError("the NTF poles must lie inside the unit circle")
    return zeros, poles


def sampled_loop(k1, k2, k0, g):
    """Step and input matrices of the loop over half a clock period, in full scales and T = 1.

    The states are x1 times the second integrator's gain, and x2 plus k0
    times the DAC level, which keeps them continuous across the capacitive
    DAC step. The DAC level changes half a period after x2 is sampled, so
    each period is two halves with their own level.
    """
    a = np.array([[0.0, -g], [1.0, 0.0]])
    dac = np.array([-k1 + g * k0, -k2])
    signal = np.array([k1, 0.0])
    block = np.zeros((4, 4))
    block[:2, :2] = a / 2
    block[:2, 2:] = np.eye(2) / 2
    half = expm(block)
    step, gain = half[:2, :2], half[:2, 2:]
    return step, gain, dac, signal


def loop_response(k1, k2, k0, g, length):
    """x2 at the sampling instants after one DAC pulse of +1 at n = 0."""
    step, gain, dac, _ = sampled_loop(k1, k2, k0, g)
    state = np.zeros(2)
    level = [1.0] + [0.0] * length
    response = []
    for n in range(length):
        previous = level[n - 1] if n else 0.0
        response.append(state[1] - k0 * previous)
        state = step @ (step @ state + gain @ dac * previous) + gain @ dac * level[n]
    return np.array(response)


def target_response(zeros, poles, length):
    """x2 response that makes the sampled loop's NTF equal the target, x2 = -(1/NTF - 1) v."""
    numerator = np.real(np.poly(zeros))
    denominator = np.real(np.poly(poles))
    impulse = np.zeros(length)
    impulse[0] = 1.0
    return -lfilter(denominator - numerator, numerator, impulse)


def map_loop(zeros, poles):
    """k1, k2, k0 and g of the continuous-time loop, impulse invariant to the target NTF."""
    zeros, poles = check_ntf(zeros, poles)
    g = abs(np.angle(zeros[0])) ** 2
    length = 12
    basis = np.column_stack([loop_response(*unit, g, length) for unit in np.eye(3)])
    target = target_response(zeros, poles, length)
    coefficients, *_ = np.linalg.lstsq(basis, target, rcond=None)
    if np.max(np.abs(basis @ coefficients - target)) > 1e-9:
        raise ValueError("the loop cannot realize this NTF")
    return (*coefficients, g)


def loop_ntf(k1, k2, k0, g, frequencies):
    """NTF of the sampled loop at frequencies in units of the clock."""
    step, gain, dac, _ = sampled_loop(k1, k2, k0, g)
    state = np.zeros((3, 3))
    state[:2, :2] = step @ step
    state[:2, 2] = step @ gain @ dac
    entry = np.r_[gain @ dac, 1.0]
    output = np.array([0.0, 1.0, -k0])
    values = []
    for frequency in frequencies:
        z = np.exp(2j * math.pi * frequency)
        loop = -output @ np.linalg.solve(z * np.eye(3) - state, entry)
        values.append(1 / (1 + loop))
    return np.array(values)


def simulate(k1, k2, k0, g, inputs, seed=1, noise=NOISE):
    """Bitstreams of the loop for rows of input samples (full scales, one a half period), with input noise in V/sqrt(Hz)."""
    step, gain, dac, signal = sampled_loop(k1, k2, k0, g)
    rows, halves = inputs.shape
    sigma = noise * math.sqrt(CLOCK / 2) / FULL_SCALE
    held = np.random.default_rng(seed).normal(0, sigma, (rows, halves // 2)).repeat(2, axis=1)
    drive = (inputs + held)[:, :, None] * (gain @ signal)
    dac_step = gain @ dac
    state = np.zeros((rows, 2))
    previous = np.ones(rows)
    bits = np.zeros((rows, halves // 2))
    peak = np.zeros(2)
    for n in range(halves // 2):
        x2 = state[:, 1] - k0 * previous
        level = np.where(x2 >= 0, 1.0, -1.0)
        bits[:, n] = level
        state = state @ step.T + np.outer(previous, dac_step) + drive[:, 2 * n]
        peak = np.maximum(peak, np.abs(np.column_stack([state[:, 0], state[:, 1] - k0 * previous])).max(axis=0))
        state = state @ step.T + np.outer(level, dac_step) + drive[:, 2 * n + 1]
        previous = level
    return bits, peak


def tone_inputs(phases, length):
    time = (np.arange(2 * length) + 0.5) / 2
    amplitude = 0.25 / FULL_SCALE
    return np.array([amplitude * np.sin(2 * math.pi * TONE / CLOCK * time + math.radians(p)) for p in phases])


def ideal_sndr(phases, settle, length):
    """SNDR of the noiseless loop of the toolbox NTF, records pooled as a transistor bench pools them."""
    coefficients = map_loop(*toolbox_ntf())
    bits, _ = simulate(*coefficients, tone_inputs(phases, settle + length), noise=0.0)
    return sndr([row[settle:settle + length] for row in bits])


def main():
    zeros, poles = toolbox_ntf()
    k1, k2, k0, g = map_loop(zeros, poles)
    frequencies = np.array([1e6, 4e6, 16e6, 64e6]) / CLOCK
    error = np.max(np.abs(loop_ntf(k1, k2, k0, g, frequencies) - np.polyval(np.poly(zeros), np.exp(2j * np.pi * frequencies))
                          / np.polyval(np.poly(poles), np.exp(2j * np.pi * frequencies))))
    print(f"toolbox NTF: zeros at +/-{abs(np.angle(zeros[0])) * CLOCK / (2 * math.pi) / 1e6:.4g} MHz, "
          f"poles at {poles[0].real:.4f} +/- {abs(poles[0].imag):.4f}j")
    print(f"sampled loop against the toolbox NTF, largest difference {error:.1e}")

    # x2 scaled for its swing, which a single-bit quantizer leaves free
    phases = np.arange(8) * 45.0
    _, peak = simulate(k1, k2, k0, g, tone_inputs(phases[:2], 8192))
    scale = X2_PEAK / peak[1]
    k1, k2, k0 = scale * k1, scale * k2, scale * k0
    print(f"k1 = {k1:.4f}  k2 = {k2:.4f}  k0 = {k0:.4f}  g = {g:.5f}  (T = 1)")

    a1 = PERIOD / (R_TOTAL * C1)
    a2 = k1 / a1
    r21 = PERIOD / (a2 * C2)
    rdac2 = PERIOD / (k2 * C2)
    cd = k0 * C2
    rg = PERIOD ** 2 / (g * C1 * r21 * C2)
    print("component values a side, rc code 3:")
    for name, value, unit in (("Rin + rsrc", R_TOTAL / 1e3, "kohm"), ("Rdac1", R_TOTAL / 1e3, "kohm"),
                              ("C1", C1 * 1e12, "pF"), ("R21", r21 / 1e3, "kohm"), ("Rdac2", rdac2 / 1e3, "kohm"),
                              ("C2", C2 * 1e12, "pF"), ("Cd", cd * 1e15, "fF"), ("Rg", rg / 1e3, "kohm")):
        print(f"  {name:10s} {value:8.4g} {unit}")

    records = RECORD + SETTLE
    bits, peak = simulate(k1, k2, k0, g, tone_inputs(phases, records))
    figures = [sndr([row[SETTLE:]]) for row in bits]
    print(f"-6 dBFS tone, swing a side: x1 {peak[0] / a2 * FULL_SCALE / 2:.3f} V, x2 {peak[1] * FULL_SCALE / 2:.3f} V")
    print(f"sndr_db over {len(phases)} records of {RECORD} cycles: {min(figures):.2f} to {max(figures):.2f}")

    levels = np.arange(-5, 6) * 1e-3
    bits, _ = simulate(k1, k2, k0, g, np.repeat(levels[:, None] / FULL_SCALE, 2 * records, axis=1), seed=2)
    read = bits[:, SETTLE:].mean(axis=1) * FULL_SCALE
    print(f"dc_error_mv within +/-5 mV, {RECORD} cycles: {np.max(np.abs(read - levels)) * 1e3:.3f}")


if __name__ == "__main__":
    main()
