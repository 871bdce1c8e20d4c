"""In-band SNDR of the modulator's bitstream from a long Hann-windowed FFT."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FS = 5.12e6
BAND = 20e3
SHORTEST = 2**12
FIRST_BIN = 3
LOBE = 3


class SndrError(ValueError):
    pass


@dataclass
class Analysis:
    sndr_db: float
    signal_dbfs: float
    tone_hz: float
    noise_power: float


def read_record(path, cycles):
    """The first cycles bits of a record, one 0 or 1 a line, as +1/-1 floats."""
    path = Path(path)
    if not path.is_file():
        raise SndrError(f"{path} is missing")
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except UnicodeDecodeError:
        raise SndrError(f"{path} is garbled: it holds a byte that is not ASCII") from None
    if not any(line.strip() for line in lines):
        raise SndrError(f"{path} is empty")
    for number, line in enumerate(lines, 1):
        if line not in ("0", "1"):
            raise SndrError(f"{path} is garbled: line {number} is {line!r}, not 0 or 1")
    if len(lines) < cycles:
        raise SndrError(f"{path} holds {len(lines)} bits, not {cycles}")
    return np.where(np.array(lines[:cycles]) == "1", 1.0, -1.0)


def check_record(bits):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) == 0:
        raise SndrError("the record is empty")
    if not np.all(np.isfinite(bits)):
        raise SndrError("the record holds a value that is not a finite number")
    if len(bits) < SHORTEST:
        raise SndrError(f"the record holds {len(bits)} samples, fewer than {SHORTEST}")
    return bits


def power_spectrum(bits):
    """Mean-square power in each bin of the one-sided spectrum, a coherent sine of amplitude A summing to A**2 / 2."""
    n = len(bits)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    power = 2 * np.abs(np.fft.rfft(bits * window))**2 / (n * np.sum(window**2))
    power[0] /= 2
    if n % 2 == 0:
        power[-1] /= 2
    return power


def spectrum(bits, fs=FS):
    """(freq_hz, psd_dbfs) of a record, each bin in dB below a full-scale sine."""
    bits = check_record(bits)
    power = power_spectrum(bits)
    freq = np.arange(len(power)) * fs / len(bits)
    return freq, 10 * np.log10(np.maximum(power, 1e-30) / 0.5)


def analyse(bits, fs=FS, band_hz=BAND, tone_hz=None):
    """SNDR and tone level of a record in the band from DC to band_hz.

    The record may hold any finite real values (1 is full scale), so a bitstream and a computed
    sine can be analysed alike. The tone must fall on a bin, because an off-bin tone leaks
    beyond its seven signal bins through the Hann sidelobes and caps the SNDR at 40 to 55 dB.
    """
    bits = check_record(bits)
    n = len(bits)
    if not 0 < band_hz < fs / 2:
        raise SndrError(f"the band edge {band_hz:g} Hz is not between 0 and fs/2 = {fs / 2:g} Hz")
    edge = math.floor(band_hz * n / fs)
    power = power_spectrum(bits)

    # tone bin
    if tone_hz is None:
        tone = FIRST_BIN + int(np.argmax(power[FIRST_BIN:edge + 1]))
    else:
        tone = round(tone_hz * n / fs)
    if not FIRST_BIN + LOBE <= tone <= edge:
        raise SndrError(f"the tone at {tone * fs / n:g} Hz is outside the band "
                        f"{(FIRST_BIN + LOBE) * fs / n:g} .. {edge * fs / n:g} Hz")

    # signal and noise bins
    lobe = np.zeros(len(power), dtype=bool)
    lobe[tone - LOBE:tone + LOBE + 1] = True
    band = np.zeros(len(power), dtype=bool)
    band[FIRST_BIN:edge + 1] = True
    signal = power[lobe].sum()
    noise = power[band & ~lobe].sum()

    return Analysis(sndr_db=float(10 * np.log10(signal / noise)),
                    signal_dbfs=float(10 * np.log10(signal / 0.5)),
                    tone_hz=tone * fs / n,
                    noise_power=float(noise))


def sndr_db(bits, fs=FS, band_hz=BAND, tone_hz=None):
    return analyse(bits, fs, band_hz, tone_hz).sndr_db


def signal_dbfs(bits, fs=FS, band_hz=BAND, tone_hz=None):
    return analyse(bits, fs, band_hz, tone_hz).signal_dbfs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="text file with one bit (0 or 1) a line")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--fs", type=float, default=FS)
    parser.add_argument("--band", type=float, default=BAND)
    parser.add_argument("--tone", type=float, help="tone frequency in Hz, else the largest in-band bin")
    args = parser.parse_args(argv)
    try:
        result = analyse(read_record(args.record, args.cycles), args.fs, args.band, args.tone)
    except SndrError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.6g}")
    print(f"signal_dbfs = {result.signal_dbfs:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
