"""Waveform measurements of the oscillator's outputs"""

import numpy as np
from scipy.signal.windows import blackmanharris


class MeasureError(ValueError):
    """A waveform that does not hold what the measurement needs."""


def require(plot, names):
    """Fail unless the plot holds every named vector."""
    for name in names:
        if name not in plot:
            raise MeasureError(f"the raw file has no vector {name}")


# Steady state: the last full periods before the end of the run
def window(time, signal, start, stop):
    """The samples of a window, with its edges, on the simulator's own grid."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal differ in length, or hold fewer than two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-9)):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return time, signal


def resample(time, signal, start, stop, points):
    """Linear interpolation of the signal onto a uniform grid of points samples from start, stop excluded."""
    time, signal = window(time, signal, start, stop)
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, signal)


def rising_crossings(time, signal, level):
    """Times where the signal rises through level, by linear interpolation."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, start, stop):
    """Mean frequency over whole periods between the first and last rising crossing of the mean."""
    time, signal = window(time, signal, start, stop)
    inside = (time >= start) & (time <= stop)
    level = np.mean(signal[inside])
    crossings = rising_crossings(time[inside], signal[inside], level)
    if crossings.size < 3:
        raise MeasureError(f"only {crossings.size} rising crossings between {start:g} and {stop:g} s: no oscillation")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def harmonics(time, signal, f0, stop, periods, count=10, per_period=512):
    """Complex peak amplitudes of harmonics 0..count over a whole number of periods ending at stop, by DFT."""
    if periods < 1 or f0 <= 0:
        raise MeasureError("a harmonic analysis needs a positive frequency and at least one period")
    start = stop - periods / f0
    _, samples = resample(time, signal, start, stop, periods * per_period)
    spectrum = np.fft.rfft(samples) / samples.size
    bins = periods * np.arange(count + 1)
    values = spectrum[bins] * 2
    values[0] /= 2
    return values


def thd_pct(values, highest=10):
    """Total harmonic distortion from harmonics 2..highest, in percent of the fundamental."""
    fundamental = abs(values[1])
    if fundamental == 0:
        raise MeasureError("no fundamental")
    return 100 * np.sqrt(np.sum(np.abs(values[2:highest + 1]) ** 2)) / fundamental


def lag_deg(leading, lagging):
    """How far the second fundamental lags the first, in degrees within (-180, 180]."""
    lag = np.degrees(np.angle(leading) - np.angle(lagging))
    return float(180 - (180 - lag) % 360)


def peak_to_peak(time, signal, f0, stop, periods):
    """Mean of the per-period peak-to-peak values over the last whole periods."""
    grid, samples = resample(time, signal, stop - periods / f0, stop, periods * 512)
    return float(np.mean(np.ptp(samples.reshape(periods, 512), axis=1)))


def envelope(time, signal, start, stop, f0):
    """Peak magnitude about the steady mean in each half period: (times, peaks)."""
    per_half = 128
    halves = int(np.floor((stop - start) * 2 * f0))
    if halves < 1:
        raise MeasureError("the envelope window is shorter than half a period")
    grid, samples = resample(time, signal, start, start + halves / (2 * f0), halves * per_half)
    tail = grid >= stop - 1e-3
    centre = np.mean(samples[tail]) if np.any(tail) else np.mean(samples)
    rows = np.abs(samples - centre).reshape(halves, per_half)
    places = np.argmax(rows, axis=1)
    index = np.arange(halves)
    return grid.reshape(halves, per_half)[index, places], rows[index, places]


def settling(times, peaks, final_from, share=0.9):
    """(final, time): the mean envelope after final_from, and the time after which it stays above share of it."""
    tail = peaks[times >= final_from]
    if tail.size == 0:
        raise MeasureError("no envelope after the start of the final window")
    final = float(np.mean(tail))
    low = np.nonzero(peaks < share * final)[0]
    if low.size == 0:
        return final, float(times[0])
    if low[-1] + 1 >= times.size:
        raise MeasureError("the envelope is below its final share at the end of the run")
    return final, float(times[low[-1] + 1])


def flatness(times, peaks, final_from):
    """Spread of the envelope over the final window, as (max - min) / mean."""
    tail = peaks[times >= final_from]
    if tail.size < 4:
        raise MeasureError("too few envelope points in the final window")
    return float(np.ptp(tail) / np.mean(tail))


def mean_power(time, volts, amps, start, stop):
    """Time-weighted mean of volts * amps over the window."""
    time, power = window(time, np.asarray(volts) * np.asarray(amps), start, stop)
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, time, power)))


def edge_time(time, signal, level):
    """First rising crossing of level."""
    crossings = rising_crossings(np.asarray(time, float), np.asarray(signal, float), level)
    if crossings.size == 0:
        raise MeasureError(f"the signal never rises through {level:g}")
    return float(crossings[0])


# Spurs: Blackman-Harris spectra of the rippled output and of its difference from the clean one
def aligned(time, signal, reference_time, reference, start, stop):
    """The reference on the signal's time grid, its carrier stretched and shifted onto the signal's.

    A rippled run's carrier may run a few ppm off the clean run's, and over a long window that drift leaves
    carrier residues at f0 and its harmonics in their difference. The reference is read at
    t_ref = t0_ref + (t - t0) f / f_ref, so both carriers cross their mean together at the window's first
    rising crossing and keep the same period.
    """
    anchors = []
    for times, values in ((time, signal), (reference_time, reference)):
        times, values = window(times, values, start, stop)
        inside = (times >= start) & (times <= stop)
        crossings = rising_crossings(times[inside], values[inside], np.mean(values[inside]))
        if crossings.size < 3:
            raise MeasureError(f"only {crossings.size} rising crossings between {start:g} and {stop:g} s: no carrier")
        anchors.append((crossings[0], (crossings.size - 1) / (crossings[-1] - crossings[0])))
    (first, rate), (reference_first, reference_rate) = anchors
    return np.interp(reference_first + (np.asarray(time, float) - first) * rate / reference_rate,
                     reference_time, reference)


def spectrum(time, signal, start, stop, step):
    """(frequencies, amplitudes) of a Blackman-Harris window, scaled so that a sine reads its peak amplitude."""
    points = int(round((stop - start) / step))
    _, samples = resample(time, signal, start, stop, points)
    samples = samples - np.mean(samples)
    taper = blackmanharris(points, sym=False)
    values = np.abs(np.fft.rfft(samples * taper)) * 2 / np.sum(taper)
    return np.fft.rfftfreq(points, step), values


def worst_spur_dbc(time, clean, rippled, start, stop, f0, low=10e3, high=200e3, step=1e-7, guard=2e3):
    """Worst line from low to high, in dB below the rippled carrier.

    The difference of the two outputs holds the ripple's own lines even where one falls beside a carrier
    harmonic; the rippled output alone is searched away from the carrier's harmonics.
    """
    if stop - start < 8e-3:
        raise MeasureError(f"the spur window is {1e3 * (stop - start):.2f} ms; it needs at least 8 ms")
    freqs, alone = spectrum(time, rippled, start, stop, step)
    _, difference = spectrum(time, np.asarray(rippled) - np.asarray(clean), start, stop, step)
    near = np.abs(freqs - f0) <= guard
    carrier = np.max(alone[near])
    if carrier <= 0:
        raise MeasureError("no carrier in the rippled output")
    band = (freqs >= low) & (freqs <= high)
    resolution = freqs[1]
    lobe = np.abs(freqs - f0) <= 6 * resolution
    harmonic_order = np.maximum(np.round(freqs / f0), 1)
    off_harmonics = np.abs(freqs - harmonic_order * f0) > guard
    worst = max(np.max(difference[band & ~lobe]), np.max(alone[band & off_harmonics]))
    return float(20 * np.log10(worst / carrier))
