"""SNDR and spectra of the modulator's one-bit output by coherent FFT."""

import argparse
import sys

import numpy as np

from sorrel.measure import MeasureError, read_text

RATE = 6.144e6
BAND = 24e3

# Half-width of the Hann window's main lobe, in bins. A coherent tone fills k-1..k+1 and DC fills 0..1;
# the bin beyond each is left out of the noise too, so that neither leaks into it.
LOBE = 2

# The tone's own bin must stand this far above the mean noise bin to count as a tone.
TONE_MARGIN_DB = 10.0

# Levels this far below the peak SNDR's level count as low for the dynamic range
LINEAR_MARGIN_DB = 20.0
SLOPE_TOLERANCE = 0.2


def read_bits(path):
    """A bitstream file, one 0 or 1 per line, as +1/-1."""
    lines = read_text(path).splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    bits = np.empty(len(lines))
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text == "1":
            bits[number - 1] = 1.0
        elif text == "0":
            bits[number - 1] = -1.0
        else:
            raise MeasureError(f"{path}:{number}: '{line}' is not a bit")
    return bits


def _record(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2:
        raise MeasureError("a record needs at least two samples in one dimension")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("record holds non-finite values")
    return samples


def _power(samples):
    """Hann-windowed power in each bin from DC to half the rate, a full-scale sine's peak bin at 1."""
    window = np.hanning(samples.size + 1)[:-1]
    spectrum = np.fft.rfft(samples * window)
    return np.abs(spectrum) ** 2 / (window.sum() / 2) ** 2


def band_powers(samples, signal_bin, band_hz=BAND, rate=RATE):
    """Tone power and in-band noise plus distortion power, in the units of _power."""
    samples = _record(samples)
    count = samples.size
    if count & (count - 1):
        raise MeasureError(f"record length {count} is not a power of two")
    width = rate / count
    edge = int(np.floor(band_hz / width + 1e-9))
    if edge > count // 2:
        raise MeasureError(f"band edge {band_hz:g} Hz is above half the rate")
    if signal_bin != int(signal_bin):
        raise MeasureError(f"tone bin {signal_bin} is not a whole number")
    signal_bin = int(signal_bin)
    if signal_bin > edge:
        raise MeasureError(f"tone bin {signal_bin} ({signal_bin * width:g} Hz) is above the band edge, bin {edge}")
    if signal_bin - LOBE <= LOBE:
        raise MeasureError(f"tone bin {signal_bin} is within the main lobe of DC (bins 0 to {2 * LOBE})")

    power = _power(samples)
    tone = slice(signal_bin - LOBE, min(signal_bin + LOBE, edge) + 1)
    noise_bins = np.ones(edge + 1, dtype=bool)
    noise_bins[:LOBE + 1] = False
    noise_bins[tone] = False
    if not np.any(noise_bins):
        raise MeasureError("no noise bins left in the band")

    signal = float(power[tone].sum())
    noise = float(power[:edge + 1][noise_bins].sum())
    peak = signal_bin - LOBE + int(np.argmax(power[tone]))
    mean_noise = noise / np.count_nonzero(noise_bins)
    if not power[signal_bin] > mean_noise * 10 ** (TONE_MARGIN_DB / 10):
        raise MeasureError(f"no tone at bin {signal_bin}: it is not {TONE_MARGIN_DB:g} dB above the mean noise bin")
    if peak != signal_bin:
        raise MeasureError(f"the tone peaks at bin {peak}, not at bin {signal_bin}")
    if noise <= 0:
        raise MeasureError("no noise in the band")
    return signal, noise


def sndr_db(samples, signal_bin, band_hz=BAND, rate=RATE):
    """SNDR in dB of a record whose tone lies exactly on bin signal_bin."""
    signal, noise = band_powers(samples, signal_bin, band_hz, rate)
    return 10 * np.log10(signal / noise)


def spectrum_dbfs(samples, rate=RATE):
    """Frequencies and Hann-windowed power per bin in dBFS (a sine of amplitude 1 peaks at 0 dBFS)."""
    samples = _record(samples)
    power = _power(samples)
    frequency = np.arange(power.size) * rate / samples.size
    return frequency, 10 * np.log10(np.maximum(power, 1e-30))


def _levels(levels_dbfs, sndr_values):
    levels = np.asarray(levels_dbfs, dtype=float)
    values = np.asarray(sndr_values, dtype=float)
    if levels.ndim != 1 or levels.shape != values.shape:
        raise MeasureError("give one SNDR for each input level")
    if levels.size == 0:
        raise MeasureError("no levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise MeasureError("levels or SNDR hold non-finite values")
    if np.unique(levels).size != levels.size:
        raise MeasureError("an input level appears twice")
    order = np.argsort(levels)
    return levels[order], values[order]


def dynamic_range_db(levels_dbfs, sndr_values):
    """Range from the level at which SNDR extrapolates to 0 dB up to full scale.

    The extrapolation takes SNDR - level over the points at least LINEAR_MARGIN_DB below the level of the peak,
    where SNDR follows the input one to one. A one-bit loop without dither scatters there by a few dB from
    level to level, so the points are averaged and only their slope is checked.
    """
    levels, values = _levels(levels_dbfs, sndr_values)
    _, peak_level = peak_sndr(levels, values)
    low = levels <= peak_level - LINEAR_MARGIN_DB
    if np.count_nonzero(low) < 2:
        raise MeasureError(f"fewer than two levels at least {LINEAR_MARGIN_DB:g} dB below the peak at "
                           f"{peak_level:g} dBFS")
    slope = np.polyfit(levels[low], values[low], 1)[0]
    if not 1 - SLOPE_TOLERANCE <= slope <= 1 + SLOPE_TOLERANCE:
        raise MeasureError(f"SNDR does not follow the level one to one below {peak_level - LINEAR_MARGIN_DB:g} "
                           f"dBFS (slope {slope:.2f})")
    return float(np.mean(values[low] - levels[low]))


def peak_sndr(levels_dbfs, sndr_values):
    """Highest SNDR and the input level where it occurs."""
    levels, values = _levels(levels_dbfs, sndr_values)
    best = int(np.argmax(values))
    return float(values[best]), float(levels[best])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sorrel.spectrum")
    parser.add_argument("--bits", required=True, help="bitstream file, one 0 or 1 per line")
    parser.add_argument("--bin", type=int, required=True, help="FFT bin of the input tone")
    parser.add_argument("--band", type=float, default=BAND, help="band edge, Hz")
    parser.add_argument("--rate", type=float, default=RATE, help="sample rate, Hz")
    args = parser.parse_args(argv)
    try:
        value = sndr_db(read_bits(args.bits), args.bin, args.band, args.rate)
    except MeasureError as error:
        print(f"sorrel.spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
