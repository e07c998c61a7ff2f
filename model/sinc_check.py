#!/usr/bin/env python3
"""In-band SNDR of a modulator record after sinc-cubed decimation by 8"""

import argparse
import math
import os
import sys

try:
    import numpy as np
except ImportError:
    sys.exit("sinc_check: numpy is not installed for this python3")

DECIMATION = 8

USAGE = "python3 model/sinc_check.py [--bin 3] [--osr 64] [--samples 2048] [--powers] FILE [FILE ...]"

EPILOG = """\
One file prints "sndr_db = X". Several files print one "FILE: sndr_db = X"
line each, in the order given. A file that fails stops the whole call with
a message on stderr, exit status 1 and nothing on stdout."""


class CheckError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


def parse_arguments(arguments):
    parser = Parser(prog="sinc_check", usage=USAGE, epilog=EPILOG, allow_abbrev=False,
                    formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--bin", type=int, default=3, help="FFT bin of the tone (default 3)")
    parser.add_argument("--osr", type=int, default=64, help="oversampling ratio (default 64)")
    parser.add_argument("--samples", type=int, default=2048,
                        help="samples in every record (default 2048)")
    parser.add_argument("--powers", action="store_true",
                        help='also print "signal = X" and "noise = Y", the in-band powers of '
                             'the decimated record, the noise filled in under the signal bins')
    parser.add_argument("files", nargs="+", metavar="FILE", help="record, one number a line")
    options = parser.parse_args(arguments)

    if options.samples < DECIMATION or options.samples % DECIMATION:
        raise CheckError(f"--samples {options.samples} is not a positive multiple of {DECIMATION}")
    if options.osr < DECIMATION:
        raise CheckError(f"--osr {options.osr} is below the decimation of {DECIMATION}")
    band = options.samples // (2 * options.osr)
    if not 1 <= options.bin <= band:
        raise CheckError(f"tone bin {options.bin} is not within the band, bins 1 to {band}")
    return options


# Records hold one finite number a line, and '#' lines are comments
def read_record(path, samples):
    if not os.path.isfile(path):
        raise CheckError(f"no record file {path}")
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}")
    except UnicodeDecodeError:
        raise CheckError(f"{path}: not a text file")

    # The final newline ends the last line, so it is not read as a blank line
    if text.endswith("\n"):
        text = text[:-1]
    lines = text.split("\n") if text else []

    values = []
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if line.startswith("#"):
            continue
        try:
            value = float(line)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CheckError(f"{path}: line {number}: '{line}' is not a number")
        values.append(value)

    if len(values) != samples:
        raise CheckError(f"{path}: {len(values)} samples, expected {samples}")
    record = np.array(values)
    if np.all(record == record[0]):
        raise CheckError(f"{path}: all {samples} samples are equal")
    return record


# Circular sinc-cubed filter, then every 8th output from the first
def decimate(record):
    boxcar = np.full(DECIMATION, 1.0 / DECIMATION)
    taps = np.convolve(np.convolve(boxcar, boxcar), boxcar)
    filtered = np.zeros(len(record))
    for delay, tap in enumerate(taps):
        filtered += tap * np.roll(record, delay)
    return filtered[::DECIMATION]


def spectrum(values):
    count = len(values)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    scale = 2.0 / (count * np.sum(window * window))
    return scale * np.abs(np.fft.rfft(values * window)) ** 2


def analyse(path, record, tone_bin, band):
    decimated = decimate(record)
    if np.all(decimated == decimated[0]):
        raise CheckError(f"{path}: all {len(decimated)} decimated samples are equal")

    powers = spectrum(decimated)
    in_band = np.arange(1, band + 1)
    is_signal = np.abs(in_band - tone_bin) <= 2
    noise_bins = in_band[~is_signal]
    if len(noise_bins) == 0:
        raise CheckError(f"{path}: no in-band bin is left for noise")
    signal = float(np.sum(powers[in_band[is_signal]]))
    noise = float(np.sum(powers[noise_bins])) * band / len(noise_bins)
    if signal <= 0.0 or noise <= 0.0:
        raise CheckError(f"{path}: signal power {signal} or noise power {noise} is not above zero")
    return signal, noise, 10.0 * math.log10(signal / noise)


def report(options):
    band = options.samples // (2 * options.osr)
    lines = []
    for path in options.files:
        record = read_record(path, options.samples)
        signal, noise, sndr_db = analyse(path, record, options.bin, band)
        figures = [f"sndr_db = {sndr_db:.2f}"]
        if options.powers:
            figures += [f"signal = {signal:.6e}", f"noise = {noise:.6e}"]
        prefix = f"{path}: " if len(options.files) > 1 else ""
        lines += [prefix + figure for figure in figures]
    return lines


def main(arguments):
    try:
        lines = report(parse_arguments(arguments))
    except CheckError as error:
        print(f"sinc_check: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
