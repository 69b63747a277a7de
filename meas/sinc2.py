"""DC input read from a bitstream segment through a sinc2 (triangular) filter.

A sinc2 filter of 2N - 1 taps is two N-sample boxcars in cascade. On a
second-order loop it cancels the integrator states at both ends of the
segment far better than a plain count, so a read of 127 to 191 cycles
resolves a fraction of a millivolt where a 400-cycle count resolves 2.5 mV.
"""

import argparse
import sys

from meas.common import MeasurementError, read_bits


def weights(length):
    """Triangular weights 1, 2, ..., N, ..., 2, 1 for an odd length 2N - 1, summing to one."""
    if length < 3 or length % 2 == 0:
        raise MeasurementError(f"a sinc2 read needs an odd length of at least 3, got {length}")
    half = (length + 1) // 2
    taps = [min(k + 1, length - k) for k in range(length)]
    return [tap / (half * half) for tap in taps]


def read_mv(bits, reference):
    """Input that the bits balance, in mV, for a DAC of +/- reference/2 around the common mode."""
    taps = weights(len(bits))
    for bit in bits:
        if bit not in (0, 1):
            raise MeasurementError(f"'{bit}' is not a bit")
    return sum(tap * (2 * bit - 1) for tap, bit in zip(taps, bits)) * reference * 1e3


def segment(bits, start, length):
    if start < 0 or start + length > len(bits):
        raise MeasurementError(f"segment {start} to {start + length} lies outside the {len(bits)} samples")
    return bits[start:start + length]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record")
    parser.add_argument("--reference", type=float, required=True, help="vrefp - vrefn in V")
    parser.add_argument("--start", type=int, required=True, help="first sample of the segment")
    parser.add_argument("--length", type=int, required=True, help="odd number of samples read")
    parser.add_argument("--expected-mv", type=float, required=True, help="input applied, input-referred")
    parser.add_argument("--supply", type=float, help="samples are dout voltages at this supply")
    parser.add_argument("--name", default="error_mv")
    args = parser.parse_args(argv)
    try:
        bits = read_bits(args.record, args.supply)
        measured = read_mv(segment(bits, args.start, args.length), args.reference)
    except MeasurementError as err:
        print(f"sinc2: {err}", file=sys.stderr)
        return 1
    print(f"sinc2 over samples {args.start} to {args.start + args.length - 1}: read {measured:.3f} mV, applied {args.expected_mv:.3f} mV")
    print(f"{args.name} = {abs(measured - args.expected_mv):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
