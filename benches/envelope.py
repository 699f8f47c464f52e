#!/usr/bin/env python3
"""Gaussian envelope record"""
import argparse

import numpy as np


def envelope(seed, length, step=1e-9, band=5e6, rms=0.4, mean=2.5, low=1.5, high=3.5):
    """A Gaussian record with a flat spectrum from one bin to `band`, `rms` volts of AC about `mean`, clipped."""
    count = int(round(length / step))
    spectrum = np.fft.rfft(np.random.default_rng(seed).standard_normal(count))
    frequency = np.fft.rfftfreq(count, step)
    spectrum[(frequency == 0) | (frequency > band)] = 0
    wave = np.fft.irfft(spectrum, count)
    wave *= rms / np.sqrt(np.mean(wave * wave))
    return np.clip(mean + wave, low, high)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--length", type=float, default=100e-6, help="seconds")
    parser.add_argument("--step", type=float, default=1e-9, help="seconds")
    arguments = parser.parse_args()

    # Write the sample interval and count, then one sample a line
    wave = envelope(arguments.seed, arguments.length, arguments.step)
    with open(arguments.output, "w") as out:
        out.write(f"{arguments.step:.6e} {len(wave)}\n")
        out.write("\n".join(f"{value:.6f}" for value in wave) + "\n")
    print(f"envelope: {len(wave)} samples, seed {arguments.seed}, {wave.std():.4f} V rms after clipping",
          flush=True)


if __name__ == "__main__":
    main()
