#!/usr/bin/env python3
# =============================================================================
# sndr.py   SNDR of a coherent output record
# =============================================================================

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

LENGTH = 16384

# A coherent tone leaves its neighbours at the record's own noise floor, so a
# neighbour more than twenty times the median in-band bin is taken as leakage.
# A bin of white noise alone exceeds that with a probability near 1e-6. A tone
# offset by d bins puts about d^2 of its power in each neighbour, so -100 dBc
# (d = 1e-5) is always allowed, because its whole leakage is then 27 dB under
# the stretch row. A leak just under the limit can lower a 62 dB reading by
# about 0.7 dB.
LEAK_OVER_FLOOR = 20.0
LEAK_FLOOR_DBC = -100.0

# A -1 dBFS tone at the 62 dB row stands about 88 dB above the median bin.
# Forty dB still passes a tone in white noise down to an SNDR near 14 dB.
TONE_OVER_FLOOR_DB = 40.0

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class RecordError(ValueError):
    pass


@dataclass
class Result:
    sndr_db: float
    signal: float
    noise: float
    tone_bin: int
    band_bins: int
    fs: float
    power: np.ndarray


# =============================================================================
# Record
# =============================================================================

def read_record(path, length=LENGTH):
    try:
        with open(path, "rb") as channel:
            raw = channel.read()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None

    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a text file") from None

    lines = text.splitlines()
    if not lines:
        raise RecordError(f"{path}: empty record")

    values = np.empty(len(lines))
    for index, line in enumerate(lines):
        field = line.strip()
        if not NUMBER.fullmatch(field):
            shown = field if len(field) <= 24 else field[:24] + "..."
            raise RecordError(f"{path}: line {index + 1} holds \"{shown}\", "
                              "not one number")
        values[index] = float(field)

    if not np.all(np.isfinite(values)):
        line = int(np.flatnonzero(~np.isfinite(values))[0]) + 1
        raise RecordError(f"{path}: line {line} overflows a double")

    if len(values) != length:
        raise RecordError(f"{path}: {len(values)} samples, "
                          f"exactly {length} expected")
    return values


# =============================================================================
# Measurement
# =============================================================================

def measure(record, fs=125e6, tone_bin=31, band=2e6, length=LENGTH):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) != length:
        raise RecordError(f"{record.size} samples, exactly {length} expected")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a value that is not finite")
    if not fs > 0 or not band > 0 or band > fs / 2:
        raise RecordError(f"band {band:g} Hz must lie in (0, fs/2] "
                          f"with fs {fs:g} Hz")

    band_bins = int(np.floor(band / (fs / length)))
    if int(tone_bin) != tone_bin or not 1 <= tone_bin <= band_bins:
        raise RecordError(f"tone bin {tone_bin} is outside the band "
                          f"(bins 1 to {band_bins})")
    tone_bin = int(tone_bin)

    power = np.abs(np.fft.rfft(record)) ** 2
    in_band = power[1:band_bins + 1]
    signal = power[tone_bin]
    others = np.delete(in_band, tone_bin - 1)
    noise = float(np.sum(others))
    floor = float(np.median(others))

    # Tone present in its own bin
    if not signal > 0:
        raise RecordError(f"no tone in bin {tone_bin} (it holds no power)")
    if signal <= floor * 10 ** (TONE_OVER_FLOOR_DB / 10):
        raise RecordError(f"no tone in bin {tone_bin} (it stands "
                          f"{decibel(signal / floor):.1f} dB above the median "
                          f"in-band bin, {TONE_OVER_FLOOR_DB:g} dB needed)")

    # Coherence
    limit = max(LEAK_OVER_FLOOR * floor, signal * 10 ** (LEAK_FLOOR_DBC / 10))
    for neighbour in (tone_bin - 1, tone_bin + 1):
        if 1 <= neighbour < len(power) and power[neighbour] > limit:
            raise RecordError(
                f"tone leaks {decibel(power[neighbour] / signal):.1f} dBc into "
                f"bin {neighbour}, above {decibel(limit / signal):.1f} dBc, "
                "so the record is not coherent")

    if not noise > 0:
        raise RecordError("no noise or distortion in band")

    return Result(sndr_db=decibel(signal / noise), signal=float(signal),
                  noise=noise, tone_bin=tone_bin, band_bins=band_bins, fs=fs,
                  power=power)


def decibel(ratio):
    return float(10 * np.log10(ratio))


# Level of harmonics 2 to highest against the tone, in dBc, each at its bin
# folded into the first Nyquist zone, in or out of band
def harmonics(result, highest):
    if int(highest) != highest or highest < 2:
        raise RecordError(f"highest harmonic {highest} must be a whole "
                          "number of 2 or more")
    length = 2 * (len(result.power) - 1)
    levels = {}
    for order in range(2, int(highest) + 1):
        folded = order * result.tone_bin % length
        folded = min(folded, length - folded)
        relative = max(result.power[folded] / result.signal, 1e-30)
        levels[order] = decibel(relative)
    return levels


# =============================================================================
# Spectrum for plots
# =============================================================================

def write_spectrum(path, result):
    length = 2 * (len(result.power) - 1)
    relative = np.maximum(result.power / result.signal, 1e-30)
    with open(path, "w") as channel:
        channel.write("# spectrum from sndr.py, relative to the tone\n")
        channel.write(f"# fs_hz     = {result.fs:.9g}\n")
        channel.write(f"# samples   = {length}\n")
        channel.write(f"# tone_bin  = {result.tone_bin}\n")
        channel.write(f"# band_bins = {result.band_bins}\n")
        channel.write(f"# sndr_db   = {result.sndr_db:.3f}\n")
        channel.write("# bin frequency_hz db_tone\n")
        for index, value in enumerate(relative):
            channel.write(f"{index} {index * result.fs / length:.6e} "
                          f"{10 * np.log10(value):.3f}\n")


# =============================================================================
# Command line
# =============================================================================

def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="SNDR of a coherent record, one sample a line")
    parser.add_argument("record")
    parser.add_argument("--fs", type=float, default=125e6,
                        help="sampling rate in Hz")
    parser.add_argument("--bin", type=int, default=31, dest="tone_bin",
                        help="bin of the tone")
    parser.add_argument("--band", type=float, default=2e6,
                        help="upper edge of the band in Hz")
    parser.add_argument("--length", type=int, default=LENGTH,
                        help="samples the record must hold")
    parser.add_argument("--spectrum", metavar="FILE",
                        help="write bin, frequency and dB to the tone")
    parser.add_argument("--harmonics", type=int, metavar="N",
                        help="also print harmonics 2 to N in dBc")
    options = parser.parse_args(arguments)

    try:
        record = read_record(options.record, options.length)
        result = measure(record, options.fs, options.tone_bin, options.band,
                         options.length)
        levels = {}
        if options.harmonics is not None:
            levels = harmonics(result, options.harmonics)
        if options.spectrum:
            write_spectrum(options.spectrum, result)
    except RecordError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"sndr: {error.filename}: cannot write ({error.strerror})",
              file=sys.stderr)
        return 1

    print(f"sndr_db = {result.sndr_db:.3f}")
    for order, level in levels.items():
        print(f"hd{order}_dbc = {level:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
