import numpy as np
from scipy import signal as sps

# Bins on each side of a tone up to the first null, left out with it
MAIN_LOBE = {"hann": 2, "blackman": 3, "boxcar": 0}


def _samples(values, minimum=2, records=False):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"samples are not numbers: {error}") from None
    if values.ndim != 1 and not (records and values.ndim == 2 and values.shape[0] >= 1):
        raise ValueError("samples must be one record, or records of equal length" if records
                         else "samples must be one-dimensional")
    if values.shape[-1] < minimum:
        raise ValueError(f"{values.shape[-1]} samples, need {minimum} or more")
    if not np.all(np.isfinite(values)):
        raise ValueError("samples hold non-finite values")
    return values


def _rate(fs):
    fs = float(fs)
    if not np.isfinite(fs) or fs <= 0:
        raise ValueError("sample rate must be positive")
    return fs


def spectrum(samples, fs, window="hann"):
    """One-sided power spectral density of samples taken at fs.

    The mean is removed first. Returns (frequency in Hz, PSD in units^2/Hz);
    the PSD integrates to the mean square of the windowed record. Records of equal
    length, one a row, give the mean of their spectra."""
    samples = _samples(samples, minimum=8, records=True)
    fs = _rate(fs)
    if window not in MAIN_LOBE:
        raise ValueError(f"unknown window {window!r}")
    frequency, psd = sps.periodogram(samples, fs=fs, window=window, detrend="constant",
                                     return_onesided=True, scaling="density", axis=-1)
    if psd.ndim == 2:
        psd = np.mean(psd, axis=0)
    return frequency, psd


def shaping_slope(error, fs, f_lo, f_hi, window="hann"):
    """Least-squares slope of the error's PSD in dB per decade over f_lo..f_hi.

    White noise gives 0, first-order shaping about 20 and second order about 40."""
    frequency, psd = spectrum(error, fs, window)
    if not 0 < f_lo < f_hi <= fs / 2:
        raise ValueError("need 0 < f_lo < f_hi <= fs/2")
    band = (frequency >= f_lo) & (frequency <= f_hi)
    if np.count_nonzero(band) < 3:
        raise ValueError("fewer than three bins between f_lo and f_hi")
    if np.any(psd[band] <= 0):
        raise ValueError("PSD has empty bins in the band")
    slope, _ = np.polyfit(np.log10(frequency[band]), 10 * np.log10(psd[band]), 1)
    return float(slope)


def inband_rms(error, fs, f_hi, exclude_bins=(), window="hann"):
    """Rms of the part of the error from the first bin up to f_hi.

    Each bin listed in exclude_bins (a signal's bin index) is left out together
    with the window's main lobe around it. The DC bin never counts. A tone off
    the bin grid leaks far past its main lobe, so remove it with fit_sinusoid
    before calling this."""
    frequency, psd = spectrum(error, fs, window)
    if not 0 < f_hi <= fs / 2:
        raise ValueError("need 0 < f_hi <= fs/2")
    keep = (frequency > 0) & (frequency <= f_hi)
    if not np.any(keep):
        raise ValueError("no bin between DC and f_hi")
    half_width = MAIN_LOBE[window]
    for index in np.atleast_1d(np.asarray(exclude_bins, dtype=int)):
        if not 0 <= index < frequency.size:
            raise ValueError(f"excluded bin {index} is outside the spectrum")
        keep[max(0, index - half_width):index + half_width + 1] = False
    resolution = frequency[1] - frequency[0]
    return float(np.sqrt(np.sum(psd[keep]) * resolution))


def signal_bin(frequency, fs, count):
    """Index of the bin nearest to frequency in a record of count samples."""
    return int(round(float(frequency) * count / _rate(fs)))


def fit_sinusoid(samples, frequency, fs):
    """Least-squares fit of offset + amplitude * sin(2*pi*frequency*n/fs + phase).

    Returns (amplitude, phase in rad within -pi..pi, offset), amplitude >= 0."""
    samples = _samples(samples, minimum=4)
    fs = _rate(fs)
    frequency = float(frequency)
    if not 0 < frequency < fs / 2:
        raise ValueError("frequency must lie between 0 and fs/2")
    angle = 2 * np.pi * frequency * np.arange(samples.size) / fs
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    if np.linalg.matrix_rank(basis) < 3:
        raise ValueError("record too short to separate the sinusoid from its offset")
    (in_phase, quadrature, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(in_phase, quadrature)), float(np.arctan2(quadrature, in_phase)), float(offset)
