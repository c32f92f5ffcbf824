# ---------------------------------------------------------------------------
# test_spectrum.py  tests of the in-band spectrum figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas.spectrum import SAMPLE_RATE, MeasurementError, inband, tone_bin

LONG = 2 ** 18
TONE = 8.25e6


def tone(amplitude, frequency, length, phase=0.0):
    return amplitude * np.exp(1j * (2 * np.pi * frequency / SAMPLE_RATE * np.arange(length) + phase))


def white(length, sigma, seed):
    generator = np.random.default_rng(seed)
    return sigma / np.sqrt(2) * (generator.standard_normal(length) + 1j * generator.standard_normal(length))


def expected_ratio_db(amplitude, sigma, length):
    """SQNR of a coherent tone in complex white noise, over the noise bins of the band."""
    noise_bins = np.count_nonzero((np.fft.fftfreq(length, 1 / SAMPLE_RATE) >= 7e6) & (np.fft.fftfreq(length, 1 / SAMPLE_RATE) <= 9e6)) - 3
    return 10 * np.log10(amplitude ** 2 * length / (noise_bins * sigma ** 2))


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_known_white_noise(seed):
    amplitude, sigma = 0.5, 0.05
    record = tone(amplitude, TONE, LONG, phase=0.7) + white(LONG, sigma, seed)
    figures = inband(record, TONE)
    assert figures["ratio_db"] == pytest.approx(expected_ratio_db(amplitude, sigma, LONG), abs=0.2)


def test_expected_ratio_is_not_trivial():
    assert 20 < expected_ratio_db(0.5, 0.05, LONG) < 40


def test_image_tone_is_not_signal():
    record = tone(0.5, -TONE, LONG) + white(LONG, 1e-3, 4)
    figures = inband(record, TONE)
    assert figures["ratio_db"] < 0
    assert figures["image_dbc"] > 40
    assert figures["peak_bin"] == -tone_bin(TONE, LONG)


def test_tone_sign_and_bin():
    figures = inband(tone(0.5, TONE, 256), TONE)
    assert figures["tone_bin"] == 66
    assert figures["peak_bin"] == 66
    assert figures["image_dbc"] < -200


def test_amplitude_factor_of_two_is_six_db():
    noise = white(LONG, 1e-2, 5)
    small = inband(tone(0.25, TONE, LONG) + noise, TONE)
    large = inband(tone(0.5, TONE, LONG) + noise, TONE)
    assert large["signal_dbfs"] - small["signal_dbfs"] == pytest.approx(6.02, abs=0.02)
    assert large["ratio_db"] - small["ratio_db"] == pytest.approx(6.02, abs=0.05)


def test_full_scale_reads_zero_dbfs():
    assert inband(tone(1.0, TONE, 256) + white(256, 1e-3, 6), TONE)["signal_dbfs"] == pytest.approx(0, abs=0.01)
    assert inband(tone(0.5, TONE, 256) + white(256, 1e-3, 6), TONE)["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)


def test_noise_outside_band_is_ignored():
    record = tone(0.5, TONE, 256) + tone(0.3, 12e6, 256) + tone(0.3, -8e6, 256) + white(256, 1e-4, 7)
    assert inband(record, TONE)["ratio_db"] > 60


@pytest.mark.parametrize("bad", [[], np.ones(8), np.ones((16, 2)), np.r_[np.ones(255), np.nan]])
def test_garbled_record_fails(bad):
    with pytest.raises(MeasurementError):
        inband(bad, TONE)


def test_incoherent_tone_fails():
    with pytest.raises(MeasurementError, match="coherent"):
        inband(tone(0.5, 8.3e6, 256), 8.3e6)


def test_tone_outside_band_fails():
    with pytest.raises(MeasurementError, match="band"):
        inband(tone(0.5, 4e6, 256), 4e6)


def test_silent_record_fails():
    with pytest.raises(MeasurementError, match="zero"):
        inband(np.zeros(256), TONE)
