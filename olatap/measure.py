import numpy as np

SLOT = 12.5e-9
PATHS = 8


class MeasureError(ValueError):
    pass


def resample(time, value, start, stop, points):
    """Uniform samples on [start, stop) by linear interpolation of a simulator trace."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional traces")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    grid = start + (stop - start) * np.arange(points) / points
    if stop <= start or grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    return np.interp(grid, time, value)


def phasors(samples):
    """One-sided complex amplitudes of a coherent record, bin k at k / record length."""
    samples = np.asarray(samples, dtype=float)
    return 2.0 * np.fft.rfft(samples) / samples.size


def _bin(spectrum, index):
    if index <= 0 or index >= spectrum.size:
        raise MeasureError(f"bin {index} lies outside the spectrum of {spectrum.size} bins")
    return spectrum[index]


def gain_db(vin, vout, tone_bin):
    x = _bin(phasors(vin), tone_bin)
    y = _bin(phasors(vout), tone_bin)
    if abs(x) == 0:
        raise MeasureError("no input at the tone")
    return 20 * np.log10(abs(y) / abs(x))


def harmonic_dbc(vout, tone_bin, order):
    spectrum = phasors(vout)
    fundamental = abs(_bin(spectrum, tone_bin))
    if fundamental == 0:
        raise MeasureError("no output at the tone")
    return 20 * np.log10(max(abs(_bin(spectrum, order * tone_bin)), 1e-30) / fundamental)


def transfer(vin, vout, bins):
    """Complex output over input at each bin."""
    x = phasors(vin)
    y = phasors(vout)
    result = []
    for index in bins:
        denominator = _bin(x, index)
        if abs(denominator) == 0:
            raise MeasureError(f"no input at bin {index}")
        result.append(_bin(y, index) / denominator)
    return np.array(result)


def group_delay(frequencies, response, nominal):
    """Group delay between neighbouring tones, from the phase left after the nominal delay is taken out."""
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequencies.size < 2 or frequencies.shape != response.shape:
        raise MeasureError("group delay needs two or more tones with one response each")
    order = np.argsort(frequencies)
    frequencies = frequencies[order]
    residual = np.unwrap(np.angle(response[order]) + 2 * np.pi * frequencies * nominal)
    delays = nominal - np.diff(residual) / (2 * np.pi * np.diff(frequencies))
    middles = 0.5 * (frequencies[1:] + frequencies[:-1])
    return middles, delays


def ripple(delays):
    """Largest distance of any group delay from their mean."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0:
        raise MeasureError("no group delay to judge")
    return float(np.max(np.abs(delays - delays.mean())))


def nominal_delay(code):
    if not 1 <= code <= 7:
        raise MeasureError(f"delay code {code} has no delay")
    return (code - 0.5) * SLOT


def image_bins(tone_bin, bins_per_path_rate, orders=range(1, PATHS)):
    """Bins where path mismatch puts images of a tone: k x 10 MHz +- f for k = 1 to 7."""
    bins = []
    for k in orders:
        for sign in (-1, 1):
            index = k * bins_per_path_rate + sign * tone_bin
            if index > 0 and index != tone_bin:
                bins.append(index)
    return sorted(set(bins))


def worst_spur_dbc(vout, tone_bin, spur_bins):
    spectrum = phasors(vout)
    fundamental = abs(_bin(spectrum, tone_bin))
    if fundamental == 0:
        raise MeasureError("no output at the tone")
    if not spur_bins:
        raise MeasureError("no spur bins")
    worst = max(abs(_bin(spectrum, index)) for index in spur_bins)
    return 20 * np.log10(max(worst, 1e-30) / fundamental)


def image_dbc(vout, tone_bin, bins_per_path_rate):
    return worst_spur_dbc(vout, tone_bin, image_bins(tone_bin, bins_per_path_rate))


def offset_spur_dbc(vout, tone_bin, bins_per_path_rate, orders=range(1, PATHS)):
    """Worst spur of the path offsets at k x 10 MHz for the given orders k."""
    return worst_spur_dbc(vout, tone_bin, [k * bins_per_path_rate for k in orders])


def latency(vin, vout, tone_bin, frequency, nominal):
    """Phase delay of a tone from input to output less the nominal delay, in s.

    The phase left after the nominal delay is taken out is wrapped into half a period either side, so
    the answer is unique while the latency lies within half a period of the tone.
    """
    if frequency <= 0:
        raise MeasureError("latency needs a tone above dc")
    x = _bin(phasors(vin), tone_bin)
    y = _bin(phasors(vout), tone_bin)
    if abs(x) == 0 or abs(y) == 0:
        raise MeasureError("no tone at the input or the output")
    return float(phase_delay([frequency], [y / x], nominal)[0] - nominal)


def floor_bins(tone_bins, bins_per_path_rate, top_bin):
    """Bins below top_bin that hold no tone, no image k x path rate +- tone of any order and no multiple of the path rate."""
    period = bins_per_path_rate
    if period <= 0 or not tone_bins:
        raise MeasureError("the floor needs tones and a path rate")
    return [index for index in range(1, top_bin)
            if index % period and all((index - tone) % period and (index + tone) % period for tone in tone_bins)]


def floor_rms(vout, tone_bins, bins_per_path_rate, top_bin):
    """Rms of the one-sided amplitudes in the floor bins, in the unit of vout."""
    bins = floor_bins(tone_bins, bins_per_path_rate, top_bin)
    if not bins:
        raise MeasureError(f"no bin below {top_bin} is clear of the tones, their images and the path rate")
    spectrum = phasors(vout)
    amplitudes = np.array([abs(_bin(spectrum, index)) for index in bins])
    return float(np.sqrt(np.mean(amplitudes ** 2)))


def phase_delay(frequencies, response, nominal):
    """Delay that each tone's phase alone gives, from the phase left after the nominal delay is taken out."""
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequencies.size == 0 or frequencies.shape != response.shape or np.any(frequencies <= 0):
        raise MeasureError("phase delay needs one response at each positive frequency")
    residual = np.angle(response * np.exp(2j * np.pi * frequencies * nominal))
    return nominal - residual / (2 * np.pi * frequencies)


def mean_power_mw(time, current, vdd, start, stop):
    """Average supply power over a window, from the supply's current trace."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    slack = 1e-9 * (stop - start)
    inside = (time >= start) & (time <= stop + slack)
    if np.count_nonzero(inside) < 2 or time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError("the power window lies outside the run")
    energy = np.trapezoid(np.abs(current[inside]), time[inside]) * vdd
    return 1e3 * energy / (time[inside][-1] - time[inside][0])


def crossings(time, value, level, rising=None):
    """Times where a trace crosses a level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    above = value > 0
    change = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        change = change[above[change + 1] == rising]
    fraction = value[change] / (value[change] - value[change + 1])
    return time[change] + fraction * (time[change + 1] - time[change])


def gap_margin(time, enables, clock, opening, level):
    """Least time from an enable's mid-rail crossing to the window opening of its own slot.

    The slot is the one that the last clock rising edge before the crossing began, so an enable that
    moves after its slot's window opened gives a negative margin.
    """
    edges = crossings(time, clock, level, rising=True)
    opens = crossings(time, opening, level, rising=True)
    if edges.size == 0 or opens.size == 0:
        raise MeasureError("no clock edge or no window opening")
    margins = []
    for trace in enables:
        for moment in crossings(time, trace, level):
            before = edges[edges <= moment]
            if before.size == 0:
                continue
            later = opens[opens > before[-1]]
            if later.size:
                margins.append(later[0] - moment)
    if not margins:
        raise MeasureError("no enable moved within a clocked slot")
    return float(min(margins))
