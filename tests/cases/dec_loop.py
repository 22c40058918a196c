"""Bitstream of an ideal second-order loop, one bit a line, for the decimation filter's bench."""

import argparse
import sys

import numpy as np

CLOCK_HZ = 6.144e6


def loop(inputs):
    """The modulator's equations with ideal integrators and quantizer, signals in units of the reference."""
    first = second = 0.0
    bits = np.empty(len(inputs), dtype=np.uint8)
    for index, level in enumerate(inputs):
        feedback = 1.0 if second >= 0 else -1.0
        bits[index] = feedback > 0
        first, second = first + 0.5 * (level - feedback), second + 0.5 * (first - feedback)
    return bits


def stimulus(count, seed):
    """A -6 dBFS tone at 1.5 kHz, then a slow ramp out to +-0.85 and back, with a little dither."""
    rng = np.random.default_rng(seed)
    half = count // 2
    time = np.arange(half) / CLOCK_HZ
    tone = 0.5 * np.sin(2 * np.pi * 1.5e3 * time)
    ramp = 0.85 * np.sin(2 * np.pi * np.arange(count - half) / (count - half))
    return np.concatenate([tone, ramp]) + 1e-3 * rng.standard_normal(count)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="bit file to write")
    parser.add_argument("--bits", type=int, default=128 * 200, help="number of bits")
    parser.add_argument("--seed", type=int, default=1, help="seed of the dither")
    args = parser.parse_args()
    if args.bits < 1:
        sys.exit("dec_loop: --bits must be positive")
    bits = loop(stimulus(args.bits, args.seed))
    with open(args.out, "w") as handle:
        handle.write("".join("1\n" if bit else "0\n" for bit in bits))
    print(f"dec_loop: {len(bits)} bits, density {bits.mean():.5f}, in {args.out}")


if __name__ == "__main__":
    main()
