import math
import re
import subprocess
import sys
from functools import cache
from pathlib import Path

import numpy as np
import pytest

from yarrin.sndr import SndrError, analyse, read_record, signal_dbfs, sndr_db, spectrum

ROOT = Path(__file__).resolve().parent.parent
FS = 5.12e6
N = 2**16
TONE_BIN = 47
TARGET_DB = 70.0
SEEDS = 16


def sine(amplitude, tone_bin, length=N):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(length) / length)


# ideal fourth-order modulator

def highpass_denominator(cutoff):
    """A(z^-1) of a fourth-order Butterworth high-pass at cutoff (a fraction of fs), by the bilinear transform."""
    k = np.arange(1, 5)
    prototype = np.exp(1j * np.pi * (2 * k + 3) / 8)
    analog = 2 * np.tan(np.pi * cutoff) / prototype
    return np.real(np.poly((2 + analog) / (2 - analog)))


def ntf_peak(denominator):
    # the high-pass gain peaks at z = -1, where (1 - z^-1)^4 = 16
    return 16 / abs(np.polyval(denominator[::-1], -1.0))


@cache
def ntf_denominator(peak=1.5):
    low, high = 1e-4, 0.45
    for _ in range(60):
        middle = (low + high) / 2
        if ntf_peak(highpass_denominator(middle)) < peak:
            low = middle
        else:
            high = middle
    return highpass_denominator(low)


def modulate(u):
    """Single-bit error-feedback loop with NTF(z) = (1 - z^-1)^4 / A(z)."""
    a = ntf_denominator()
    c = np.array([-4.0, 6.0, -4.0, 1.0]) - a[1:]
    d = a[1:]
    errors = [0.0] * 4
    feedback = [0.0] * 4
    bits = np.empty(len(u))
    for n, x in enumerate(u.tolist()):
        f = sum(ci * ei for ci, ei in zip(c, errors)) - sum(di * fi for di, fi in zip(d, feedback))
        v = x + f
        bits[n] = 1.0 if v >= 0 else -1.0
        errors = [bits[n] - v] + errors[:3]
        feedback = [f] + feedback[:3]
    return bits


@cache
def clean_stream():
    return modulate(sine(0.5, TONE_BIN))


@cache
def noisy_streams():
    # The script counts 247 noise bins (3 .. 256 less the tone's 7), each holding 2/N of white
    # noise. We set the noise from that count, because the band's 256 bins would read 0.16 dB high.
    variance = 0.125 * 10**(-TARGET_DB / 10) * (N / 2) / 247
    streams = []
    for seed in range(SEEDS):
        noise = np.random.default_rng(seed).normal(0.0, math.sqrt(variance), N)
        streams.append(modulate(sine(0.5, TONE_BIN) + noise))
    return streams


def test_ntf_peak_follows_lee_rule():
    a = ntf_denominator()
    z = np.exp(1j * np.linspace(0, np.pi, 4001))
    ntf = (1 - 1 / z)**4 / np.polyval(a[::-1], 1 / z)
    assert np.max(np.abs(ntf)) == pytest.approx(1.5, abs=1e-3)


def test_modulator_alone_is_far_below_the_target():
    assert sndr_db(clean_stream()) > TARGET_DB + 20


def test_sndr_of_a_stream_with_known_noise():
    # A factor of 2 in either power moves the figure by 3 dB, a band edge at 40 kHz doubles the
    # white noise (-3 dB) and a flipped ratio gives -70 dB, so 0.5 dB catches each of them.
    # One noise draw scatters by 0.37 dB rms, so we average 16 seeds (0.07 dB rms).
    figures = [sndr_db(bits) for bits in noisy_streams()]
    assert np.mean(figures) == pytest.approx(TARGET_DB, abs=0.5)


def test_tone_level_of_the_stream():
    assert signal_dbfs(clean_stream()) == pytest.approx(-6.0, abs=0.2)
    assert signal_dbfs(noisy_streams()[0]) == pytest.approx(-6.0, abs=0.2)


def test_tone_found_with_and_without_its_frequency():
    bits = noisy_streams()[0]
    found = analyse(bits)
    named = analyse(bits, tone_hz=3.67e3)
    assert found.tone_hz == named.tone_hz == TONE_BIN * FS / N
    assert found.sndr_db == named.sndr_db


@pytest.mark.parametrize("large, small", [(47, 151), (151, 47)])
def test_tone_is_the_largest_bin_unless_named(large, small):
    record = sine(0.5, large) + sine(0.01, small)
    found = analyse(record)
    assert found.tone_hz == large * FS / N
    assert found.sndr_db == pytest.approx(20 * math.log10(0.5 / 0.01), abs=0.05)
    named = analyse(record, tone_hz=small * FS / N + 20)
    assert named.tone_hz == small * FS / N
    assert named.signal_dbfs == pytest.approx(20 * math.log10(0.01), abs=0.05)
    assert named.sndr_db == pytest.approx(20 * math.log10(0.01 / 0.5), abs=0.05)


def test_dc_offset_is_not_noise():
    record = sine(0.5, TONE_BIN) + sine(0.01, 151) + 0.2
    assert sndr_db(record) == pytest.approx(20 * math.log10(0.5 / 0.01), abs=0.05)


def test_off_bin_tone_keeps_its_level_but_leaks():
    # half a bin off, three bins either side still hold the tone (one bin either side loses 0.09 dB)
    result = analyse(sine(0.5, TONE_BIN + 0.5))
    assert result.signal_dbfs == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert 40 < result.sndr_db < 55


def test_real_sine_with_known_noise():
    # 50000 samples: the band edge is bin 195, so 186 noise bins (3 .. 195 less the tone's 7)
    length, tone_bin = 50000, 151
    variance = 0.25**2 / 2 * 1e-6 * (length / 2) / 186
    figures, levels = [], []
    for seed in range(32):
        noise = np.random.default_rng(100 + seed).normal(0.0, math.sqrt(variance), length)
        result = analyse(sine(0.25, tone_bin, length) + noise)
        figures.append(result.sndr_db)
        levels.append(result.signal_dbfs)
    assert result.tone_hz == pytest.approx(15462.4)
    assert np.mean(figures) == pytest.approx(60.0, abs=0.5)
    assert np.mean(levels) == pytest.approx(20 * math.log10(0.25), abs=0.05)


def test_spectrum_of_a_full_scale_sine():
    freq, psd = spectrum(sine(1.0, TONE_BIN))
    assert freq[TONE_BIN] == pytest.approx(3671.875)
    assert 10 * np.log10(np.sum(10**(psd[TONE_BIN - 1:TONE_BIN + 2] / 10))) == pytest.approx(0.0, abs=1e-6)
    assert np.max(psd[TONE_BIN + 3:]) < -200


@pytest.mark.parametrize("record, options, message", [
    ([], {}, "empty"),
    (np.r_[sine(0.5, 47), np.nan], {}, "finite"),
    (sine(0.5, 3, 4095), {}, "fewer than 4096"),
    (sine(0.5, 47), {"band_hz": 2.56e6}, "band edge"),
    (sine(0.5, 47), {"tone_hz": 30e3}, "outside the band"),
    (sine(0.5, 47), {"tone_hz": 0.0}, "outside the band"),
])
def test_analyse_refuses(record, options, message):
    with pytest.raises(SndrError, match=message):
        analyse(record, **options)


# records and the command line

def write_record(path, bits):
    path.write_text("".join("1\n" if bit > 0 else "0\n" for bit in bits))


def run_script(path):
    return subprocess.run([sys.executable, "-m", "yarrin.sndr", str(path), "--cycles", str(N)],
                          cwd=ROOT, capture_output=True, text=True)


def test_record_and_command_line(tmp_path):
    path = tmp_path / "dout.txt"
    bits = noisy_streams()[0]
    write_record(path, np.r_[bits, np.ones(100)])
    assert np.array_equal(read_record(path, N), bits)

    run = run_script(path)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["sndr_db", "signal_dbfs"]
    result = analyse(bits)
    assert float(lines[0].split(" = ")[1]) == pytest.approx(result.sndr_db, abs=1e-3)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(result.signal_dbfs, abs=1e-3)


def garbled(line):
    bits = ["1", "0"] * (N // 2)
    bits[N // 2] = line
    return "\n".join(bits) + "\n"


BAD_RECORDS = {
    "missing": (None, "missing"),
    "empty": ("", "empty"),
    "short": ("0\n1\n" * 100, "holds 200 bits, not 65536"),
    "digit": (garbled("2"), "line 32769 is '2'"),
    "letter": (garbled("x"), "line 32769 is 'x'"),
    "blank line": (garbled(""), "line 32769 is ''"),
}


@pytest.mark.parametrize("case", BAD_RECORDS)
def test_bad_record_fails(tmp_path, case):
    text, message = BAD_RECORDS[case]
    path = tmp_path / "dout.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SndrError, match=re.escape(message)) as error:
        read_record(path, N)
    assert str(path) in str(error.value)

    run = run_script(path)
    assert run.returncode != 0
    assert str(path) in run.stderr and message in run.stderr
    assert not re.search(r"\w+\s*=\s*[-+]?[\d.]", run.stdout)
