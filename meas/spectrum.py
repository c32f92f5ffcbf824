# ---------------------------------------------------------------------------
# spectrum.py  Hann spectrum and in-band figures of a complex code
# ---------------------------------------------------------------------------
import sys

import numpy as np

SAMPLE_RATE = 32e6
BAND = (7e6, 9e6)

# A coherent tone under a Hann window fills its own bin and one on each side.
MAIN_LOBE = 1


class MeasurementError(ValueError):
    pass


def run_command(main, name):
    """Run a post step; a measurement that can't be made exits non-zero with its reason."""
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"{name}: {error}")


def hann(length):
    """Periodic Hann window, so a coherent tone falls on exactly three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def check_record(record):
    record = np.asarray(record)
    if record.ndim != 1 or record.size < 16:
        raise MeasurementError(f"a record needs at least 16 samples in one dimension, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("the record holds a NaN or infinite sample")
    return record.astype(complex)


def spectrum(record):
    """Windowed DFT scaled so that a full-scale complex tone (amplitude 1) reads 1 in its own bin."""
    record = check_record(record)
    return np.fft.fft(record * hann(record.size)) / (record.size / 2)


def tone_bin(tone_hz, length, sample_rate=SAMPLE_RATE):
    """Signed bin of a coherent tone; an incoherent tone is refused."""
    exact = tone_hz * length / sample_rate
    if abs(exact - round(exact)) > 1e-6:
        raise MeasurementError(f"{tone_hz:g} Hz is not coherent with {length} samples at {sample_rate:g} Hz")
    return int(round(exact))


def band_bins(length, sample_rate=SAMPLE_RATE, band=BAND):
    frequencies = np.fft.fftfreq(length, 1 / sample_rate)
    bins = np.flatnonzero((frequencies >= band[0]) & (frequencies <= band[1]))
    if bins.size == 0:
        raise MeasurementError(f"no bin of a {length}-sample record lies in {band[0]:g} to {band[1]:g} Hz")
    return bins


def lobe(center, length):
    return [(center + offset) % length for offset in range(-MAIN_LOBE, MAIN_LOBE + 1)]


def inband(record, tone_hz, sample_rate=SAMPLE_RATE, band=BAND):
    """Signal, in-band noise and their ratio (SQNR or SNDR), the image level and the strongest bin."""
    record = check_record(record)
    length = record.size
    power = np.abs(np.fft.fft(record * hann(length))) ** 2
    full_scale = (length / 2) ** 2 + 2 * (length / 4) ** 2

    center = tone_bin(tone_hz, length, sample_rate)
    bins = band_bins(length, sample_rate, band)
    signal_bins = lobe(center, length)
    if not set(signal_bins) <= set(bins):
        raise MeasurementError(f"the tone at {tone_hz:g} Hz does not lie inside the band")
    noise_bins = np.setdiff1d(bins, signal_bins)

    signal = power[signal_bins].sum()
    noise = power[noise_bins].sum()
    image = power[lobe(-center, length)].sum()
    if noise <= 0 or signal <= 0:
        raise MeasurementError("the in-band noise or the signal is exactly zero, so no ratio exists")

    peak = int(np.argmax(power))
    return {
        "signal_dbfs": 10 * np.log10(signal / full_scale),
        "noise_dbfs": 10 * np.log10(noise / full_scale),
        "ratio_db": 10 * np.log10(signal / noise),
        "image_dbc": 10 * np.log10(max(image, 1e-300) / signal),
        "peak_bin": peak if peak <= length // 2 else peak - length,
        "tone_bin": center,
    }
