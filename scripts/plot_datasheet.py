#!/usr/bin/env python3
"""Datasheet plots of lysramp from the model bench's and a conversion's run folders."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linearity  # noqa: E402
import measure  # noqa: E402

SAMPLE_RATE_KHZ = 160.0
FRAME_START_S = 7002.55e-9
SIZE = (8.0, 5.0)
DPI = 90


def save(figure, path, source):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.99, 0.01, f"from {source}", ha="right", va="bottom", fontsize=7, color="0.4")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plot: wrote {path} from {source}", flush=True)


def record_of(folder, name):
    path = os.path.join(folder, name, "record.txt")
    with open(path) as handle:
        count = sum(1 for line in handle if line.strip() and not line.startswith("#"))
    print(f"plot: reading {count} conversions from {path}", flush=True)
    return linearity.read_record(path, count)


def transfer(folder, out):
    record = record_of(folder, "model_sweep")
    vin = np.array([entry.vin for entry in record])
    codes = np.array([entry.code for entry in record])

    # Place each inner code at the mean input that gave it
    inner = np.arange(1, 1023)
    centres = np.array([vin[codes == code].mean() for code in inner])
    error = inner + 0.5 - (centres - measure.VIN_LOW_V) / measure.LSB_V

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(vin, codes, lw=0.8)
    upper.set_ylabel("code")
    upper.grid(alpha=0.3)
    lower.plot(centres, error, lw=0.8)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("input (V)")
    lower.grid(alpha=0.3)
    upper.set_title("Transfer, and each code's error against the ideal transfer (model)")
    save(figure, out, folder)


def static(folder, out):
    record = record_of(folder, "model_sweep")
    result = linearity.static_linearity([entry.code for entry in record])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.plot(result.codes, result.dnl, lw=0.5)
    upper.set_ylabel("DNL (LSB)")
    upper.grid(alpha=0.3)
    lower.plot(result.codes, result.inl, lw=0.5)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.grid(alpha=0.3)
    upper.set_title(f"DNL (worst {result.dnl_worst:+.3f} LSB) and end-point INL "
                    f"(worst {result.inl_worst:+.3f} LSB), model")
    save(figure, out, folder)


def spectrum(folder, out, cycles):
    record = record_of(folder, "model_sine")
    codes = np.array([entry.code for entry in record], dtype=float)
    samples = len(codes)
    result = linearity.sine_sndr(list(codes.astype(int)), samples, cycles)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (512.0 * samples / 2) ** 2
    level = 10 * np.log10(np.maximum(power, 1e-20) / full_scale)
    frequency = np.arange(len(power)) * SAMPLE_RATE_KHZ / samples
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[1:], level[1:], lw=0.5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBFS)")
    axis.set_ylim(-140, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"{result.signal_dbfs:.1f} dBFS sine, {samples} points: SNDR {result.sndr_db:.2f} dB (model)")
    save(figure, out, folder)


def conversion(folder, out):
    path = os.path.join(folder, "conversion_wave.txt")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4:
        sys.exit(f"plot: {path} should hold time, ramp, time and cmp columns")
    print(f"plot: reading {len(data)} points from {path}", flush=True)

    # Show the frame from the first clock edge after reset
    data = data[data[:, 0] >= FRAME_START_S - 0.1e-6]
    time_us = (data[:, 0] - FRAME_START_S) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(time_us, data[:, 1], lw=0.8)
    upper.set_ylabel("ramp (V)")
    upper.grid(alpha=0.3)
    lower.plot(time_us, data[:, 3], lw=0.8)
    lower.set_ylabel("cmp (V)")
    lower.set_xlabel("time from the frame's start (us)")
    lower.grid(alpha=0.3)
    upper.set_title("Ramp and comparator pulse of one conversion of 1.70 V (transistors)")
    save(figure, out, folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["transfer", "static", "spectrum", "conversion"])
    parser.add_argument("folder", help="the model bench's corner folder, or a conversion's run folder")
    parser.add_argument("out")
    parser.add_argument("--cycles", type=int, default=1021)
    arguments = parser.parse_args()
    try:
        if arguments.plot == "transfer":
            transfer(arguments.folder, arguments.out)
        elif arguments.plot == "static":
            static(arguments.folder, arguments.out)
        elif arguments.plot == "spectrum":
            spectrum(arguments.folder, arguments.out, arguments.cycles)
        else:
            conversion(arguments.folder, arguments.out)
    except (OSError, linearity.LinearityError, ValueError) as error:
        sys.exit(f"plot: {error}")


if __name__ == "__main__":
    main()
