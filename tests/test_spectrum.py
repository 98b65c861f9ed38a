import numpy as np
import pytest

from model.spectrum import fit_sinusoid, inband_rms, shaping_slope, signal_bin, spectrum

FS = 100e6


def uniform_error(count, seed=20261220):
    return np.random.default_rng(seed).uniform(-0.5, 0.5, count + 2)


def shaped(order, count=8192, seed=20261220):
    return np.diff(uniform_error(count, seed), order)[-count:]


# SPECTRUM

def test_psd_of_sinusoid_integrates_to_its_power():
    count = 4096
    tone = 0.3 * np.sin(2 * np.pi * 100 * np.arange(count) / count) + 2.0
    frequency, psd = spectrum(tone, FS)
    assert frequency[-1] == pytest.approx(FS / 2)
    assert np.sum(psd) * (frequency[1] - frequency[0]) == pytest.approx(0.3 ** 2 / 2, rel=1e-3)
    assert frequency[np.argmax(psd)] == pytest.approx(100 * FS / count)


def test_psd_of_white_noise_is_flat_at_the_variance():
    noise = uniform_error(65536)
    frequency, psd = spectrum(noise, FS, window="boxcar")
    assert np.mean(psd[1:]) == pytest.approx(2 / 12 / FS, rel=0.03)


@pytest.mark.parametrize("bad", [None, [], [1.0, 2.0], [[[1.0] * 8] * 2] * 2, [[1.0] * 7] * 2,
                                 [1.0] * 7 + [np.nan], ["a"] * 10])
def test_spectrum_rejects_missing_short_or_garbled_input(bad):
    with pytest.raises(ValueError):
        spectrum(bad, FS)


def test_spectrum_of_records_is_the_mean_of_their_spectra():
    rng = np.random.default_rng(11)
    quiet = rng.uniform(-1, 1, 512)
    loud = 3 * rng.uniform(-1, 1, 512)
    _, psd_quiet = spectrum(quiet, FS)
    _, psd_loud = spectrum(loud, FS)
    for records in ([quiet, loud], [loud, quiet]):
        _, psd = spectrum(np.array(records), FS)
        assert np.allclose(psd, (psd_quiet + psd_loud) / 2, rtol=1e-9, atol=0)


def test_slope_of_averaged_records_is_closer_to_the_order():
    # One 256-sample record of second-order noise scatters by a few dB/decade; eight average it out
    rng = np.random.default_rng(12)
    records = np.array([np.diff(rng.uniform(-0.5, 0.5, 258), n=2) for _ in range(8)])
    single = [shaping_slope(record, FS, FS / 100, FS / 5) for record in records]
    averaged = shaping_slope(records, FS, FS / 100, FS / 5)
    assert averaged == pytest.approx(40, abs=4)
    assert abs(averaged - 40) < max(abs(np.array(single) - 40))


def test_spectrum_rejects_bad_rate_and_window():
    with pytest.raises(ValueError):
        spectrum(np.zeros(64), 0)
    with pytest.raises(ValueError):
        spectrum(np.zeros(64), FS, window="kaiser-ish")


# SHAPING SLOPE

@pytest.mark.parametrize("order, expected", [(0, 0.0), (1, 20.0), (2, 40.0)])
def test_slope_of_shaped_noise(order, expected):
    slope = shaping_slope(shaped(order), FS, FS / 1000, FS / 20)
    assert slope == pytest.approx(expected, abs=3.0)


def test_slope_sign_follows_the_spectrum():
    # Integrated noise falls with frequency, so its slope is negative
    falling = np.cumsum(uniform_error(8192))
    assert shaping_slope(falling, FS, FS / 1000, FS / 20) == pytest.approx(-20, abs=4)


def test_slope_needs_a_band_with_bins():
    with pytest.raises(ValueError):
        shaping_slope(shaped(2), FS, 1e6, 1e6 + 1e3)
    with pytest.raises(ValueError):
        shaping_slope(shaped(2), FS, 5e6, 1e6)
    with pytest.raises(ValueError):
        shaping_slope(np.zeros(1024), FS, 1e6, 10e6)


# IN-BAND RMS

def second_order_inband(f_hi, fs, variance=1 / 12):
    # |1 - z^-1|^4 ~ (2 pi f / fs)^4 well below fs
    return np.sqrt(variance * 2 / fs * (2 * np.pi / fs) ** 4 * f_hi ** 5 / 5)


def test_inband_rms_of_second_order_noise():
    error = shaped(2, count=65536)
    assert inband_rms(error, FS, 2e6) == pytest.approx(second_order_inband(2e6, FS), rel=0.1)


def test_inband_rms_of_white_noise_over_the_whole_band():
    noise = uniform_error(65536)
    assert inband_rms(noise, FS, FS / 2) == pytest.approx(np.std(noise), rel=0.02)


def test_inband_rms_leaves_the_signal_out():
    count = 8192
    error = shaped(2, count)
    tone_bin = 41
    signal = 5.0 * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)
    alone = inband_rms(error, FS, 2e6)
    assert inband_rms(error + signal, FS, 2e6, exclude_bins=[tone_bin]) == pytest.approx(alone, rel=0.05)
    assert inband_rms(error + signal, FS, 2e6) > 100 * alone
    assert signal_bin(tone_bin * FS / count, FS, count) == tone_bin


def test_inband_rms_after_removing_a_tone_off_the_bin_grid():
    count = 8192
    error = shaped(2, count)
    frequency = 41.37 * FS / count
    tone = 5.0 * np.sin(2 * np.pi * frequency * np.arange(count) / FS + 0.3)
    amplitude, phase, offset = fit_sinusoid(error + tone, frequency, FS)
    residue = error + tone - offset - amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / FS + phase)
    assert inband_rms(residue, FS, 2e6) == pytest.approx(inband_rms(error, FS, 2e6), rel=0.05)


def test_inband_rms_rejects_bins_outside_and_empty_bands():
    with pytest.raises(ValueError):
        inband_rms(shaped(1), FS, 2e6, exclude_bins=[100000])
    with pytest.raises(ValueError):
        inband_rms(shaped(1, count=64), FS, 1e3)


# SINUSOID FIT

@pytest.mark.parametrize("phase", [-2.5, -0.4, 0.0, 1.1, 3.0])
def test_fit_sinusoid_recovers_amplitude_phase_and_offset(phase):
    frequency = 3.7e6
    n = np.arange(300)
    samples = 0.25 + 1.5 * np.sin(2 * np.pi * frequency * n / FS + phase)
    amplitude, fitted_phase, offset = fit_sinusoid(samples, frequency, FS)
    assert amplitude == pytest.approx(1.5, rel=1e-9)
    assert fitted_phase == pytest.approx(phase, abs=1e-9)
    assert offset == pytest.approx(0.25, abs=1e-9)


def test_fit_sinusoid_sign_of_an_inverted_tone():
    n = np.arange(256)
    amplitude, phase, _ = fit_sinusoid(-np.sin(2 * np.pi * 0.1 * n), 10e6, FS)
    assert amplitude == pytest.approx(1.0)
    assert abs(phase) == pytest.approx(np.pi)


def test_fit_sinusoid_with_noise():
    n = np.arange(1024)
    noise = np.random.default_rng(7).normal(0, 0.1, n.size)
    amplitude, phase, offset = fit_sinusoid(2 * np.sin(2 * np.pi * 1e6 * n / FS + 0.5) + noise, 1e6, FS)
    assert amplitude == pytest.approx(2, abs=0.02)
    assert phase == pytest.approx(0.5, abs=0.02)


def test_fit_sinusoid_rejects_bad_input():
    with pytest.raises(ValueError):
        fit_sinusoid([1.0, 2.0], 1e6, FS)
    with pytest.raises(ValueError):
        fit_sinusoid(np.zeros(64), 60e6, FS)
    with pytest.raises(ValueError):
        fit_sinusoid(np.zeros(64), 1e6, -FS)
