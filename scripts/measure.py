"""Figures of the modulator's output codes and of the integrators' ramps."""

import math

import numpy as np

LEVELS = 7
RECORD = 1024
PERIOD = 6.25e-9
FIRST_RISE = PERIOD / 8
SIGNAL_BINS = (6, 8)
NOISE_BINS = ((2, 5), (9, 32))
BAND = 5e6
SINE_FREQUENCY = 1.1e6


def read_pairs(path, count):
    """Time and the values of `count` vectors written by wrdata."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * count or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected {count} pairs of time and value columns")
    return table[:, 0], table[:, 1::2]


def level(codes):
    """Quantizer output v in units of full scale, from the count of comparators high."""
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0 or not np.all(np.isfinite(codes)):
        raise ValueError("codes are missing or not numbers")
    if np.any((codes < 0) | (codes > LEVELS) | (codes != np.round(codes))):
        raise ValueError(f"codes must be whole numbers from 0 to {LEVELS}")
    return (2 * codes - LEVELS) / LEVELS


def sine_bin(record, frequency=SINE_FREQUENCY, period=PERIOD):
    """The odd bin nearest the frequency, so that a sine is coherent with a record of a power of two."""
    if record < 64:
        raise ValueError(f"a record of {record} codes is too short for a sine")
    return 2 * int(round((frequency * record * period - 1) / 2)) + 1


def tone_bins(record, signal_bin, band=BAND, period=PERIOD):
    """Signal bins (the tone's and one either side, for the Hann window) and the noise bins of the band
    from bin 2 up, for a record of any length."""
    top = int(band * record * period + 1e-9)
    if not 3 <= signal_bin <= top - 2:
        raise ValueError(f"bin {signal_bin} lies outside the band of a {record}-code record (bins 3 to {top - 2})")
    return (signal_bin - 1, signal_bin + 1), ((2, signal_bin - 2), (signal_bin + 2, top))


def sndr_db(codes, record=RECORD, signal_bin=None):
    """SNDR of the last `record` codes, with the tone at `signal_bin` (the sine bench's bin by default)."""
    if signal_bin is None:
        signal_bin = sine_bin(record)
    return spectrum_sndr_db(level(codes), record, *tone_bins(record, signal_bin))


def spectrum_sndr_db(values, record=RECORD, signal_bins=SIGNAL_BINS, noise_bins=NOISE_BINS):
    """SNDR of the last `record` values with a Hann window, signal and noise summed over the given bins."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("values are not numbers")
    if values.size < record:
        raise ValueError(f"{values.size} codes, {record} needed")
    values = values[-record:]
    window = np.hanning(record + 1)[:-1]
    power = np.abs(np.fft.rfft(values * window)) ** 2
    signal = power[signal_bins[0]:signal_bins[1] + 1].sum()
    noise = sum(power[low:high + 1].sum() for low, high in noise_bins)
    if signal <= 0 or noise <= 0:
        raise ValueError("no signal or no noise in the chosen bins")
    return 10 * math.log10(signal / noise)


def harmonic_dbc(values, order, record=RECORD, signal_bins=SIGNAL_BINS):
    """Power of a harmonic of the tone in the signal bins, against the tone, with a Hann window."""
    values = np.asarray(values, dtype=float)
    if order < 2 or not np.all(np.isfinite(values)) or values.size < record:
        raise ValueError("a harmonic order of 2 or more and a whole record of numbers are needed")
    values = values[-record:]
    window = np.hanning(record + 1)[:-1]
    power = np.abs(np.fft.rfft(values * window)) ** 2
    low, high = signal_bins
    signal = power[low:high + 1].sum()
    centre = order * (low + high) // 2
    if centre + 1 >= power.size or signal <= 0:
        raise ValueError(f"harmonic {order} lies outside the spectrum, or there is no tone")
    return 10 * math.log10(power[centre - 1:centre + 2].sum() / signal)


def sample_high(times, columns, samples, threshold):
    """Which columns lie above the threshold at each sample time, interpolated between timepoints."""
    samples = np.asarray(samples, dtype=float)
    if samples[-1] > times[-1]:
        raise ValueError(f"the run ends at {times[-1]:.4g} s, before the last sample")
    return np.column_stack([np.interp(samples, times, columns[:, column]) for column in range(columns.shape[1])]) > threshold


def dc_error_pct(codes, dcin):
    """Mean output level minus the DC input, in percent of full scale."""
    return 100 * (float(np.mean(level(codes))) - dcin)


def worst(values):
    """The figure farthest from zero, with its sign."""
    values = list(values)
    if not values or not all(map(math.isfinite, values)):
        raise ValueError("no figures to choose from")
    return max(values, key=abs)


def tau_from_ramp(times, volts, vin, start, stop):
    """Time constant of an inverting integrator from the slope of its output over [start, stop]."""
    times, volts = np.asarray(times, dtype=float), np.asarray(volts, dtype=float)
    if times.size != volts.size or not np.all(np.isfinite(volts)) or vin == 0:
        raise ValueError("ramp samples are missing or garbled")
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 3:
        raise ValueError("fewer than three samples inside the ramp window")
    slope = np.polyfit(times[inside], volts[inside], 1)[0]
    tau = -vin / slope
    if not tau > 0:
        raise ValueError("the ramp runs the wrong way for an inverting integrator")
    return tau


def pick_trim(taus, nominal):
    """The trim code whose time constant lies nearest the nominal; the lower code on a tie."""
    if not taus or nominal <= 0 or not all(map(math.isfinite, taus.values())):
        raise ValueError("no time constants to choose from")
    return min(sorted(taus), key=lambda code: abs(taus[code] / nominal - 1))


def search_trim(tau_of, nominal, lowest=0, highest=15):
    """The trim code whose time constant lies nearest the nominal, found by bisection, with the time
    constants that it simulated. The time constant must rise with the code."""
    taus = {}
    below, above = lowest - 1, highest + 1
    while above - below > 1:
        code = (below + above) // 2
        taus[code] = tau_of(code)
        if not math.isfinite(taus[code]) or taus[code] <= 0:
            raise ValueError(f"code {code} gave no time constant")
        if taus[code] < nominal:
            below = code
        else:
            above = code
    ordered = [taus[code] for code in sorted(taus)]
    if any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
        raise ValueError("the time constant does not rise with the code, so bisection cannot find the nearest")
    return pick_trim({code: taus[code] for code in (below, above) if code in taus}, nominal), taus
