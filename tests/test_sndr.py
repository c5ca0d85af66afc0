# =============================================================================
# test_sndr.py   Tests of the SNDR measurement
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "sndr.py"
sys.path.insert(0, str(SCRIPT.parent))

import sndr  # noqa: E402

LENGTH = 16384
FS = 125e6
BAND = 2e6
BAND_BINS = 262
AMPLITUDE = 10 ** (-1 / 20)


# =============================================================================
# Signals and helpers
# =============================================================================

def tone(cycles, amplitude=AMPLITUDE, phase=0.3, length=LENGTH):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * cycles * n / length + phase)


# Noise deviation that gives the wanted SNDR for a -1 dBFS tone. White noise
# spreads evenly over the LENGTH / 2 bins, and the band holds BAND_BINS - 1
# of them besides the tone.
def noise_sigma(sndr_db, amplitude=AMPLITUDE):
    in_band = (amplitude ** 2 / 2) / 10 ** (sndr_db / 10)
    return np.sqrt(in_band * (LENGTH / 2) / (BAND_BINS - 1))


def noise(sigma, seed):
    return np.random.default_rng(seed).normal(0.0, sigma, LENGTH)


def write_record(folder, name, values):
    path = folder / name
    np.savetxt(path, values, fmt="%.12e")
    return path


def write_text(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def run(path, *options):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--fs", "125e6", "--bin",
         "31", "--band", "2e6", *options],
        capture_output=True, text=True, check=False)


# =============================================================================
# Tone in white noise
# =============================================================================

# One record's in-band noise scatters by 1/sqrt(261), about 0.27 dB, so the
# noise power is averaged over 100 seeds to bring the scatter to 0.03 dB.
def test_white_noise_reads_known_sndr():
    sigma = noise_sigma(60.0)
    ratios = []
    for seed in range(1, 101):
        result = sndr.measure(tone(31) + noise(sigma, seed), FS, 31, BAND)
        ratios.append(result.noise / result.signal)
    measured = -10 * np.log10(np.mean(ratios))
    assert measured == pytest.approx(60.0, abs=0.1)


def test_white_noise_band_holds_262_bins():
    result = sndr.measure(tone(31) + noise(noise_sigma(60.0), 1), FS, 31, BAND)
    assert result.band_bins == BAND_BINS


def test_halving_noise_power_adds_3_db():
    base = noise(noise_sigma(60.0), 7)
    full = sndr.measure(tone(31) + base, FS, 31, BAND).sndr_db
    half = sndr.measure(tone(31) + base * np.sqrt(0.5), FS, 31, BAND).sndr_db
    assert half - full == pytest.approx(10 * np.log10(2), abs=0.01)


def test_dc_offset_is_not_counted():
    base = tone(31) + noise(noise_sigma(60.0), 3)
    plain = sndr.measure(base, FS, 31, BAND).sndr_db
    offset = sndr.measure(base + 0.05, FS, 31, BAND).sndr_db
    assert offset == pytest.approx(plain, abs=1e-6)


def test_command_prints_the_function_figure(tmp_path):
    values = tone(31) + noise(noise_sigma(60.0), 5)
    path = write_record(tmp_path, "noise.txt", values)
    completed = run(path)
    assert completed.returncode == 0, completed.stderr
    assert completed.stderr == ""
    name, equals, figure = completed.stdout.split()
    assert (name, equals) == ("sndr_db", "=")
    expected = sndr.measure(values, FS, 31, BAND).sndr_db
    assert float(figure) == pytest.approx(expected, abs=0.001)


# =============================================================================
# Tone with one harmonic
# =============================================================================

# The tone is found by its bin, so a harmonic larger than the tone reads a
# negative SNDR, and the order of the two bins does not matter.
@pytest.mark.parametrize("tone_bin, spur_bin, spur_dbc", [
    (31, 93, -20.0),
    (31, 93, 6.0),
    (93, 31, -20.0),
    (93, 31, 6.0),
])
def test_harmonic_reads_known_sndr(tone_bin, spur_bin, spur_dbc):
    values = (tone(tone_bin)
              + tone(spur_bin, AMPLITUDE * 10 ** (spur_dbc / 20), phase=1.1))
    result = sndr.measure(values, FS, tone_bin, BAND)
    assert result.sndr_db == pytest.approx(-spur_dbc, abs=0.01)


@pytest.mark.parametrize("tone_bin, spur_bin, spur_dbc", [
    (31, 93, 6.0),
    (93, 31, 6.0),
])
def test_harmonic_larger_than_tone_through_command(tmp_path, tone_bin,
                                                   spur_bin, spur_dbc):
    values = (tone(tone_bin)
              + tone(spur_bin, AMPLITUDE * 10 ** (spur_dbc / 20), phase=1.1))
    path = write_record(tmp_path, "harmonic.txt", values)
    completed = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--bin", str(tone_bin)],
        capture_output=True, text=True, check=False)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout == f"sndr_db = {-spur_dbc:.3f}\n"


def test_band_edge_bin_is_counted_and_next_is_not():
    base = tone(31) + noise(noise_sigma(90.0), 11)
    plain = sndr.measure(base, FS, 31, BAND).sndr_db
    spur = AMPLITUDE * 10 ** (-30 / 20)
    inside = sndr.measure(base + tone(BAND_BINS, spur), FS, 31, BAND).sndr_db
    outside = sndr.measure(base + tone(BAND_BINS + 1, spur), FS, 31,
                           BAND).sndr_db
    expected = -10 * np.log10(1e-3 + 10 ** (-plain / 10))
    assert inside == pytest.approx(expected, abs=0.01)
    assert outside == pytest.approx(plain, abs=1e-6)


# =============================================================================
# Harmonics
# =============================================================================

# Second and third harmonics at unequal levels, placed in both orders, so a
# swap of the two bins or a factor of 2 in amplitude shows.
@pytest.mark.parametrize("second_dbc, third_dbc", [
    (-60.0, -80.0),
    (-80.0, -60.0),
])
def test_harmonics_read_their_levels(second_dbc, third_dbc):
    values = (tone(31)
              + tone(62, AMPLITUDE * 10 ** (second_dbc / 20), phase=0.7)
              + tone(93, AMPLITUDE * 10 ** (third_dbc / 20), phase=1.9)
              + noise(noise_sigma(110.0), 6))
    levels = sndr.harmonics(sndr.measure(values, FS, 31, BAND), 3)
    assert sorted(levels) == [2, 3]
    assert levels[2] == pytest.approx(second_dbc, abs=0.05)
    assert levels[3] == pytest.approx(third_dbc, abs=0.05)


# A harmonic above fs/2 is read at its folded bin: 3 x 6000 = 18000 folds to
# 16384 - 18000 = -1616, so bin 1616.
def test_harmonic_above_half_rate_is_folded():
    values = (tone(6000) + tone(1616, AMPLITUDE * 1e-3, phase=0.4)
              + noise(noise_sigma(110.0), 8))
    levels = sndr.harmonics(sndr.measure(values, FS, 6000, FS / 2), 3)
    assert levels[3] == pytest.approx(-60.0, abs=0.05)
    assert levels[2] < -90.0


def test_harmonics_through_command(tmp_path):
    values = (tone(31) + tone(93, AMPLITUDE * 10 ** (-70 / 20), phase=1.1)
              + noise(noise_sigma(100.0), 9))
    path = write_record(tmp_path, "harmonic.txt", values)
    completed = run(path, "--harmonics", "3")
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "sndr_db", "hd2_dbc", "hd3_dbc"]
    assert float(lines[2].split(" = ")[1]) == pytest.approx(-70.0, abs=0.05)
    assert float(lines[1].split(" = ")[1]) < -95.0


def test_harmonic_order_below_two_fails(tmp_path):
    path = write_record(tmp_path, "record.txt", coherent_record())
    completed = run(path, "--harmonics", "1")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "highest harmonic 1" in completed.stderr


# =============================================================================
# Spectrum file
# =============================================================================

def test_spectrum_file(tmp_path):
    values = tone(31) + tone(93, AMPLITUDE * 0.01) + noise(noise_sigma(70.0), 2)
    path = write_record(tmp_path, "record.txt", values)
    spectrum = tmp_path / "spectrum.dat"
    completed = run(path, "--spectrum", str(spectrum))
    assert completed.returncode == 0, completed.stderr

    header = [line for line in spectrum.read_text().splitlines()
              if line.startswith("#")]
    assert "# band_bins = 262" in header
    assert "# tone_bin  = 31" in header
    rows = np.loadtxt(spectrum)
    assert rows.shape == (LENGTH // 2 + 1, 3)
    assert rows[31, 1] == pytest.approx(31 * FS / LENGTH)
    assert rows[31, 2] == pytest.approx(0.0, abs=1e-9)
    assert rows[93, 2] == pytest.approx(-40.0, abs=0.1)
    assert np.max(np.delete(rows[:, 2], [31, 93])) < -60.0


# =============================================================================
# Records that must fail
# =============================================================================

def coherent_record():
    return tone(31) + noise(noise_sigma(60.0), 4)


def rounded_tone():
    n = np.arange(LENGTH)
    return (AMPLITUDE * np.sin(2 * np.pi * 236.5e3 * n / FS)
            + noise(noise_sigma(60.0), 4))


def lines(before, text, after):
    return "0.1\n" * before + text + "0.1\n" * after


def write_bytes(folder, name, data):
    path = folder / name
    path.write_bytes(data)
    return path


# Each case is written to disk and run through the command, which must exit
# non-zero with one line on stderr naming the fault.
FAILURES = {
    "truncated":   (lambda folder: write_record(folder, "short.txt",
                                                coherent_record()[:-1]),
                    r"16383 samples, exactly 16384 expected"),
    "too long":    (lambda folder: write_record(folder, "long.txt",
                                                np.append(coherent_record(), 0)),
                    r"16385 samples, exactly 16384 expected"),
    "bin 31.37":   (lambda folder: write_record(folder, "leaky.txt",
                                                tone(31.37)),
                    r"not coherent"),
    "236.5 kHz":   (lambda folder: write_record(folder, "rounded.txt",
                                                rounded_tone()),
                    r"not coherent"),
    "no tone":     (lambda folder: write_record(folder, "silent.txt",
                                                noise(noise_sigma(60.0), 4)),
                    r"no tone in bin 31"),
    "other bin":   (lambda folder: write_record(
                        folder, "bin40.txt",
                        tone(40) + noise(noise_sigma(60.0), 4)),
                    r"no tone in bin 31"),
    "zeros":       (lambda folder: write_record(folder, "zeros.txt",
                                                np.zeros(LENGTH)),
                    r"no tone in bin 31"),
    "word":        (lambda folder: write_text(folder, "word.txt",
                                              lines(100, "sample\n", 16283)),
                    r"line 101 holds \"sample\", not one number"),
    "nan":         (lambda folder: write_text(folder, "nan.txt",
                                              lines(5, "nan\n", 16378)),
                    r"line 6 holds \"nan\""),
    "two numbers": (lambda folder: write_text(folder, "pair.txt",
                                              "0.1 0.2\n" * LENGTH),
                    r"line 1 holds \"0.1 0.2\""),
    "blank line":  (lambda folder: write_text(folder, "blank.txt",
                                              lines(9, "\n", 16374)),
                    r"line 10 holds \"\""),
    "overflow":    (lambda folder: write_text(folder, "huge.txt",
                                              lines(2, "1e999\n", 16381)),
                    r"line 3 overflows"),
    "empty":       (lambda folder: write_text(folder, "empty.txt", ""),
                    r"empty record"),
    "binary":      (lambda folder: write_bytes(folder, "binary.txt",
                                               b"\x00\xff\x10" * 100),
                    r"not a text file"),
    "missing":     (lambda folder: folder / "absent.txt",
                    r"absent.txt: cannot read"),
}


@pytest.mark.parametrize("case", list(FAILURES))
def test_bad_record_fails_with_one_line(tmp_path, case):
    make, pattern = FAILURES[case]
    completed = run(make(tmp_path))
    assert completed.returncode != 0
    assert completed.stdout == ""
    errors = completed.stderr.splitlines()
    assert len(errors) == 1, completed.stderr
    assert errors[0].startswith("sndr: ")
    assert re.search(pattern, errors[0]), errors[0]


def test_function_refuses_truncated_record():
    with pytest.raises(sndr.RecordError, match="exactly 16384 expected"):
        sndr.measure(coherent_record()[:-1], FS, 31, BAND)


def test_function_refuses_leaky_tone():
    with pytest.raises(sndr.RecordError, match="not coherent"):
        sndr.measure(tone(31.37), FS, 31, BAND)


def test_tone_bin_outside_band_is_refused():
    with pytest.raises(sndr.RecordError, match="outside the band"):
        sndr.measure(coherent_record(), FS, 263, BAND)
    with pytest.raises(sndr.RecordError, match="outside the band"):
        sndr.measure(coherent_record(), FS, 0, BAND)
