import math

import numpy as np
import pytest

from sorrel import spectrum
from sorrel.measure import MeasureError

RATE = 6.144e6
N = 65536
CASES = "tests/cases/spectrum"


def tone(bin_number, amplitude, count=N, harmonic=None):
    index = np.arange(count)
    wave = amplitude * np.sin(2 * np.pi * bin_number * index / count + 0.3)
    if harmonic:
        order, level = harmonic
        wave += level * np.sin(2 * np.pi * order * bin_number * index / count + 1.1)
    return wave


def white(sigma, seed=11, count=N):
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def second_order_loop(x):
    y1 = y2 = 0.0
    bits = np.empty(len(x))
    for index, value in enumerate(x):
        v = 1.0 if y2 >= 0 else -1.0
        bits[index] = v
        y1, y2 = y1 + 0.5 * (value - v), y2 + 0.5 * (y1 - v)
    return bits


# tone in white noise

@pytest.mark.parametrize("snr", [20.0, 60.0, 90.0])
def test_snr_of_tone_in_white_noise(snr):
    # wide band so that a few thousand noise bins average out and the excluded bins do not matter
    band = 2.4e6
    amplitude = 0.5
    in_band_share = band / (RATE / 2)
    sigma = math.sqrt(amplitude ** 2 / 2 / 10 ** (snr / 10) / in_band_share)
    samples = tone(1001, amplitude) + white(sigma)
    assert spectrum.sndr_db(samples, 1001, band_hz=band) == pytest.approx(snr, abs=0.2)


def test_snr_in_audio_band():
    # 249 noise bins in 24 kHz, so the seeded estimate is looser
    amplitude = 0.5
    sigma = math.sqrt(amplitude ** 2 / 2 / 10 ** (70 / 10) / (24e3 / (RATE / 2)))
    samples = tone(53, amplitude) + white(sigma, seed=5)
    assert spectrum.sndr_db(samples, 53) == pytest.approx(70.0, abs=0.6)


def test_noise_outside_band_is_not_counted():
    amplitude = 0.5
    index = np.arange(N)
    beyond = 0.01 * np.sin(2 * np.pi * 2000 * index / N)
    clean = tone(53, amplitude) + white(1e-4)
    assert spectrum.sndr_db(clean + beyond, 53) == pytest.approx(spectrum.sndr_db(clean, 53), abs=0.01)


def test_dc_is_not_counted():
    samples = tone(53, 0.5) + white(1e-4)
    assert spectrum.sndr_db(samples + 0.2, 53) == pytest.approx(spectrum.sndr_db(samples, 53), abs=0.01)


def test_tone_bin_off_by_one_fails():
    samples = tone(53, 0.5) + white(1e-4)
    for wrong in (52, 54):
        with pytest.raises(MeasureError, match="peaks at bin 53"):
            spectrum.sndr_db(samples, wrong)


def test_rate_and_band_set_the_edge():
    # at half the rate the bins are half as wide, so 24 kHz holds 512 of them and bin 400 is in band
    samples = tone(400, 0.5) + white(1e-4)
    with pytest.raises(MeasureError, match="above the band edge"):
        spectrum.sndr_db(samples, 400)
    assert spectrum.sndr_db(samples, 400, rate=RATE / 2) > 60


# distortion

def test_third_harmonic_counts_as_distortion():
    samples = tone(21, 0.5, harmonic=(3, 0.5e-3)) + white(1e-7)
    assert spectrum.sndr_db(samples, 21) == pytest.approx(60.0, abs=0.05)


def test_harmonic_beyond_band_is_not_counted():
    # the third harmonic of bin 101 is bin 303, above the edge at bin 256
    samples = tone(101, 0.5, harmonic=(3, 0.5e-3)) + white(1e-6)
    assert spectrum.sndr_db(samples, 101) > 75


# ideal loop

def test_ideal_second_order_loop_at_minus_6_dbfs():
    settle = 4096
    index = np.arange(-settle, N)
    amplitude = 10 ** (-6 / 20)
    bits = second_order_loop(amplitude * np.sin(2 * np.pi * 11 * index / N))[settle:]
    assert 84.0 <= spectrum.sndr_db(bits, 11) <= 88.0


# spectrum for plots

def test_full_scale_sine_reads_0_dbfs():
    frequency, level = spectrum.spectrum_dbfs(tone(64, 1.0, count=4096))
    assert frequency[64] == pytest.approx(64 * RATE / 4096)
    assert level[64] == pytest.approx(0.0, abs=1e-9)
    assert level[65] == pytest.approx(-6.02, abs=0.01)


def test_half_scale_sine_reads_minus_6_dbfs():
    _, level = spectrum.spectrum_dbfs(tone(64, 0.5, count=4096))
    assert level[64] == pytest.approx(-6.02, abs=0.01)


def test_spectrum_rejects_non_finite():
    samples = tone(64, 0.5, count=4096)
    samples[7] = np.inf
    with pytest.raises(MeasureError, match="non-finite"):
        spectrum.spectrum_dbfs(samples)


# inputs that must fail

def test_length_not_power_of_two_fails():
    samples = tone(53, 0.5, count=60000) + white(1e-4, count=60000)
    with pytest.raises(MeasureError, match="not a power of two"):
        spectrum.sndr_db(samples, 53)


def test_tone_above_band_fails():
    samples = tone(300, 0.5) + white(1e-4)
    with pytest.raises(MeasureError, match="above the band edge"):
        spectrum.sndr_db(samples, 300)


@pytest.mark.parametrize("bin_number", [0, 1, 4])
def test_tone_in_dc_bins_fails(bin_number):
    samples = tone(bin_number, 0.5) + white(1e-4)
    with pytest.raises(MeasureError, match="main lobe of DC"):
        spectrum.sndr_db(samples, bin_number)


def test_non_finite_record_fails():
    samples = tone(53, 0.5) + white(1e-4)
    samples[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        spectrum.sndr_db(samples, 53)


def test_noise_alone_fails():
    with pytest.raises(MeasureError, match="no tone"):
        spectrum.sndr_db(white(0.1), 53)


def test_tone_below_noise_fails():
    sigma = math.sqrt(0.5 ** 2 / 2 / 10 ** (-30 / 10) / (24e3 / (RATE / 2)))
    with pytest.raises(MeasureError, match="no tone"):
        spectrum.sndr_db(tone(53, 0.5) + white(sigma), 53)


def test_silent_record_fails():
    with pytest.raises(MeasureError, match="no tone"):
        spectrum.sndr_db(np.zeros(N), 53)


# bitstream files

def test_read_bits_maps_to_plus_minus_one():
    bits = spectrum.read_bits(f"{CASES}/bits_short.txt")
    assert list(bits) == [1, -1, -1, 1, 1, 1, -1, 1]


def test_read_bits_round_trip(tmp_path):
    samples = second_order_loop(0.5 * np.sin(2 * np.pi * 11 * np.arange(N) / N))
    path = tmp_path / "bits.txt"
    path.write_text("".join("1\n" if value > 0 else "0\n" for value in samples))
    assert np.array_equal(spectrum.read_bits(path), samples)


def test_read_bits_missing_file_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        spectrum.read_bits(f"{CASES}/no_such_file.txt")


def test_read_bits_empty_file_fails():
    with pytest.raises(MeasureError, match="empty"):
        spectrum.read_bits(f"{CASES}/bits_empty.txt")


@pytest.mark.parametrize("name, line", [("bits_garbled.txt", 4), ("bits_blank_line.txt", 3),
                                        ("bits_two_per_line.txt", 2)])
def test_read_bits_garbled_fails(name, line):
    with pytest.raises(MeasureError, match=f":{line}: "):
        spectrum.read_bits(f"{CASES}/{name}")


def test_cli_prints_sndr(tmp_path, capsys):
    settle = 4096
    index = np.arange(-settle, N)
    bits = second_order_loop(0.5 * np.sin(2 * np.pi * 11 * index / N))[settle:]
    path = tmp_path / "bits.txt"
    path.write_text("".join("1\n" if value > 0 else "0\n" for value in bits))
    assert spectrum.main(["--bits", str(path), "--bin", "11"]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "sndr_db"
    assert float(value) == pytest.approx(spectrum.sndr_db(bits, 11), abs=1e-3)


def test_cli_fails_on_short_file(capsys):
    assert spectrum.main(["--bits", f"{CASES}/bits_short.txt", "--bin", "1"]) == 1
    assert "sndr_db" not in capsys.readouterr().out


# dynamic range and peak

def modulator_curve(levels, range_db=90.0, knee=-10.0):
    """SNDR that follows the level below the knee and falls off above it."""
    levels = np.asarray(levels, dtype=float)
    values = levels + range_db
    above = levels > knee
    values[above] = knee + range_db - 2.0 * (levels[above] - knee)
    return values


LEVELS = [-100.0, -90.0, -80.0, -60.0, -40.0, -20.0, -10.0, -6.0, -3.0, 0.0]


@pytest.mark.parametrize("order", [1, -1])
def test_dynamic_range_from_low_levels(order):
    levels = LEVELS[::order]
    values = modulator_curve(levels)
    assert spectrum.dynamic_range_db(levels, values) == pytest.approx(90.0)


def test_dynamic_range_averages_the_scatter_of_low_levels():
    values = modulator_curve(LEVELS)
    values[:5] += [3.0, -2.0, 1.0, -3.0, 1.0]
    assert spectrum.dynamic_range_db(LEVELS, values) == pytest.approx(90.0)


def test_dynamic_range_leaves_out_levels_near_the_peak():
    # -20 dBFS is only 10 dB below the peak, where the curve already bends
    levels = [-80.0, -60.0, -20.0, -10.0, 0.0]
    values = [10.0, 30.0, 65.0, 80.0, 60.0]
    assert spectrum.dynamic_range_db(levels, values) == pytest.approx(90.0)


def test_dynamic_range_needs_two_low_levels():
    with pytest.raises(MeasureError, match="fewer than two"):
        spectrum.dynamic_range_db([-60.0, -6.0], [30.0, 80.0])
    with pytest.raises(MeasureError, match="fewer than two"):
        spectrum.dynamic_range_db([-60.0], [30.0])


def test_dynamic_range_needs_a_slope_of_one():
    levels = [-100.0, -80.0, -60.0, -40.0, -6.0]
    with pytest.raises(MeasureError, match="one to one"):
        spectrum.dynamic_range_db(levels, [40.0, 41.0, 40.0, 42.0, 80.0])


@pytest.mark.parametrize("levels, values", [([], []), ([-60.0, -40.0], [30.0]),
                                            ([-60.0, -60.0], [30.0, 30.0]),
                                            ([-60.0, -40.0], [30.0, np.nan])])
def test_levels_that_cannot_give_a_figure(levels, values):
    with pytest.raises(MeasureError):
        spectrum.dynamic_range_db(levels, values)
    with pytest.raises(MeasureError):
        spectrum.peak_sndr(levels, values)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_sndr_and_its_level(order):
    levels = LEVELS[::order]
    values = modulator_curve(levels)
    assert spectrum.peak_sndr(levels, values) == (pytest.approx(80.0), -10.0)


@pytest.mark.parametrize("levels, values, expected", [
    ([-20.0, -6.0], [70.0, 84.0], (84.0, -6.0)),
    ([-20.0, -6.0], [84.0, 70.0], (84.0, -20.0)),
])
def test_peak_picks_the_higher_either_way(levels, values, expected):
    assert spectrum.peak_sndr(levels, values) == expected
