import numpy as np
import pytest

from olatap import measure

SLOT = 12.5e-9


def record(frequencies, amplitudes, phases=None, span=1e-6, points=10000, delay=0.0):
    time = np.arange(points) * span / points
    phases = np.zeros(len(frequencies)) if phases is None else phases
    return time, sum(a * np.cos(2 * np.pi * f * (time - delay) + p) for f, a, p in zip(frequencies, amplitudes, phases))


def test_gain_of_a_known_ratio():
    _, vin = record([5e6], [0.2], span=0.8e-6, points=8000)
    _, vout = record([5e6], [0.25], span=0.8e-6, points=8000)
    assert measure.gain_db(vin, vout, 4) == pytest.approx(20 * np.log10(1.25), abs=1e-6)
    assert measure.gain_db(vout, vin, 4) == pytest.approx(-20 * np.log10(1.25), abs=1e-6)


def test_third_harmonic_level():
    _, vout = record([5e6, 15e6, 10e6], [0.2, 0.002, 0.02], span=0.8e-6, points=8000)
    assert measure.harmonic_dbc(vout, 4, 3) == pytest.approx(-40.0, abs=1e-6)


def test_bin_outside_spectrum_fails():
    _, vout = record([5e6], [0.2], span=0.8e-6, points=64)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_dbc(vout, 4, 9)


def test_group_delay_of_a_pure_delay_and_its_sign():
    grid = 312.5e3
    bins = np.array([1, 5, 9, 13, 17, 21, 25, 29, 36, 40, 44, 50, 54, 58, 62])
    frequencies = bins * grid
    for true_delay in (13.0e-9, 81.7e-9):
        _, vin = record(frequencies, np.full(bins.size, 0.01), span=3.2e-6, points=32000)
        _, vout = record(frequencies, np.full(bins.size, 0.012), span=3.2e-6, points=32000, delay=true_delay)
        response = measure.transfer(vin, vout, bins)
        _, delays = measure.group_delay(frequencies, response, nominal=true_delay - 2e-9)
        assert np.allclose(delays, true_delay, atol=1e-12)
        assert measure.ripple(delays) < 1e-12


def test_group_delay_of_a_first_order_memory():
    # a bus that keeps a fraction b of the last sample: y[n] = (1 - b) x[n] + b y[n - 1]
    frequencies = np.linspace(0.3125e6, 20e6, 15)
    b = 0.11
    z = np.exp(-2j * np.pi * frequencies * SLOT)
    response = (1 - b) / (1 - b * z)
    middles, delays = measure.group_delay(frequencies, response, nominal=0.0)
    exact = lambda f: np.real(b * np.exp(-2j * np.pi * f * SLOT) / (1 - b * np.exp(-2j * np.pi * f * SLOT))) * SLOT
    assert delays[0] == pytest.approx(exact(middles[0]), rel=0.02)
    assert delays[0] == pytest.approx(SLOT * b / (1 - b), rel=0.02)
    assert np.ptp(delays) > 1.2e-9
    assert measure.ripple(delays) > 0.5 * np.ptp(delays)


def test_ripple_is_the_worst_in_either_order():
    assert measure.ripple([1.0, 2.0, 6.0]) == pytest.approx(3.0)
    assert measure.ripple([6.0, 2.0, 1.0]) == pytest.approx(3.0)


def test_nominal_delay_and_bad_code():
    assert measure.nominal_delay(1) == pytest.approx(6.25e-9)
    assert measure.nominal_delay(7) == pytest.approx(81.25e-9)
    with pytest.raises(measure.MeasureError):
        measure.nominal_delay(0)


def held_output(gains, frequency=3e6, span=1e-6, points=10000):
    """Eight-path sample and hold of a tone, each path with its own gain."""
    per_slot = int(round(points * SLOT / span))
    slot = np.arange(points) // per_slot
    sampled = np.cos(2 * np.pi * frequency * slot * SLOT)
    return np.asarray(gains)[slot % 8] * sampled


def test_image_of_equal_paths_is_absent():
    assert measure.image_dbc(held_output(np.ones(8)), 3, 10) < -150


def test_image_of_one_path_one_percent_high():
    gains = np.ones(8)
    gains[3] = 1.01
    sinc = lambda f: np.sinc(f * SLOT)
    expected = 20 * np.log10(0.01 / 8 * sinc(7e6) / sinc(3e6) / (1 + 0.01 / 8))
    assert measure.image_dbc(held_output(gains), 3, 10) == pytest.approx(expected, abs=0.05)


def test_sampling_images_near_80_mhz_are_not_counted():
    bins = measure.image_bins(3, 10)
    assert min(bins) == 7 and max(bins) == 73
    assert 77 not in bins and 83 not in bins


def test_worst_spur_in_either_order():
    _, first = record([3e6, 13e6, 27e6], [1.0, 0.01, 0.001])
    _, second = record([3e6, 13e6, 27e6], [1.0, 0.001, 0.01])
    assert measure.image_dbc(first, 3, 10) == pytest.approx(-40.0, abs=1e-6)
    assert measure.image_dbc(second, 3, 10) == pytest.approx(-40.0, abs=1e-6)


def test_offset_spur():
    _, vout = record([3e6, 20e6], [1.0, 0.001])
    assert measure.offset_spur_dbc(vout, 3, 10) == pytest.approx(-60.0, abs=1e-6)


def test_offset_spur_of_the_chosen_orders_only():
    _, vout = record([3e6, 20e6, 50e6], [1.0, 0.001, 0.01])
    assert measure.offset_spur_dbc(vout, 3, 10) == pytest.approx(-40.0, abs=1e-6)
    assert measure.offset_spur_dbc(vout, 3, 10, range(1, 5)) == pytest.approx(-60.0, abs=1e-6)
    _, vout = record([3e6, 10e6, 40e6], [1.0, 0.003, 0.001])
    assert measure.offset_spur_dbc(vout, 3, 10, range(1, 5)) == pytest.approx(20 * np.log10(0.003), abs=1e-6)
    _, vout = record([3e6, 10e6, 40e6], [1.0, 0.001, 0.003])
    assert measure.offset_spur_dbc(vout, 3, 10, range(1, 5)) == pytest.approx(20 * np.log10(0.003), abs=1e-6)


def tone_pair(latency, code=4, gain=1.4, frequency=5e6, sign=1.0):
    nominal = measure.nominal_delay(code)
    _, vin = record([frequency], [0.2], span=0.4e-6, points=4000)
    _, vout = record([frequency], [sign * gain * 0.2], span=0.4e-6, points=4000, delay=nominal + latency)
    return vin, vout, nominal


@pytest.mark.parametrize("latency", [3e-9, 6e-9, -3e-9, 0.0])
def test_latency_of_a_known_delay(latency):
    vin, vout, nominal = tone_pair(latency)
    assert measure.latency(vin, vout, 2, 5e6, nominal) == pytest.approx(latency, abs=1e-13)


def test_latency_of_the_longest_code_and_another_tone():
    vin, vout, nominal = tone_pair(3.9e-9, code=7, frequency=2.5e6)
    assert measure.latency(vin, vout, 1, 2.5e6, nominal) == pytest.approx(3.9e-9, abs=1e-13)


def test_latency_of_an_inverted_output_is_half_a_period_off():
    vin, vout, nominal = tone_pair(3e-9, sign=-1.0)
    assert abs(measure.latency(vin, vout, 2, 5e6, nominal)) == pytest.approx(100e-9 - 3e-9, abs=1e-12)


def test_latency_without_a_tone_fails():
    vin, vout, nominal = tone_pair(3e-9)
    with pytest.raises(measure.MeasureError):
        measure.latency(vin, np.zeros_like(vout), 2, 5e6, nominal)
    with pytest.raises(measure.MeasureError):
        measure.latency(np.zeros_like(vin), vout, 2, 5e6, nominal)
    with pytest.raises(measure.MeasureError):
        measure.latency(vin, vout, 2, 0.0, nominal)


def test_power_from_a_supply_current_of_either_sign():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full(time.size, -1e-3)
    assert measure.mean_power_mw(time, current, 1.8, 0.2e-6, 0.8e-6) == pytest.approx(1.8)
    assert measure.mean_power_mw(time, -current, 1.8, 0.2e-6, 0.8e-6) == pytest.approx(1.8)
    with pytest.raises(measure.MeasureError):
        measure.mean_power_mw(time, current, 1.8, 0.2e-6, 1.2e-6)


def test_resample_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.resample(time, time, 0.5e-6, 1.5e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.resample(time[::-1], time, 0.1e-6, 0.5e-6, 100)


def test_crossings_tell_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.crossings(time, value, 1.0, rising=True) == pytest.approx([0.5])
    assert measure.crossings(time, value, 1.0, rising=False) == pytest.approx([2.5])


def ramp_trace(time, edges, width=0.1e-9, high=1.8):
    """A logic trace that toggles at the given times with linear edges."""
    value = np.zeros_like(time)
    level = 0.0
    for edge in edges:
        level = high - level
        step = np.clip((time - edge) / width + 0.5, 0, 1)
        value = value + (level - (high - level)) * step
    return value


def test_gap_margin_early_late_and_order():
    time = np.arange(0, 50e-9, 1e-12)
    clock = 1.8 * (np.floor(time / SLOT) != np.floor((time - 6.25e-9) / SLOT)) * 0
    clock = ramp_trace(time, [k * 6.25e-9 for k in range(1, 8)])
    opening = ramp_trace(time, [SLOT + 1.2e-9, SLOT + 1.6e-9, 2 * SLOT + 1.2e-9, 2 * SLOT + 1.6e-9])
    early = ramp_trace(time, [SLOT + 0.6e-9])
    later = ramp_trace(time, [2 * SLOT + 0.9e-9])
    assert measure.gap_margin(time, [early, later], clock, opening, 0.9) == pytest.approx(0.3e-9, abs=2e-12)
    assert measure.gap_margin(time, [later, early], clock, opening, 0.9) == pytest.approx(0.3e-9, abs=2e-12)
    late = ramp_trace(time, [SLOT + 1.5e-9])
    assert measure.gap_margin(time, [early, late], clock, opening, 0.9) == pytest.approx(-0.3e-9, abs=2e-12)


def test_gap_margin_without_movement_fails():
    time = np.arange(0, 30e-9, 1e-12)
    clock = ramp_trace(time, [12.5e-9, 18.75e-9])
    opening = ramp_trace(time, [13.7e-9, 14.1e-9])
    with pytest.raises(measure.MeasureError):
        measure.gap_margin(time, [np.zeros_like(time)], clock, opening, 0.9)


FLOOR_TONES = [1, 5, 9, 13, 20, 26, 30]


def test_floor_bins_on_the_delay_plan():
    assert measure.floor_bins(FLOOR_TONES, 16, 64) == [8, 24, 40, 56]
    # with 15 bins to the path rate, seven tones can fill every class and leave nothing
    assert measure.floor_bins(range(1, 8), 15, 60) == []


def test_floor_of_a_known_spectrum():
    grid = 625e3
    tones = list(np.array(FLOOR_TONES) * grid)
    images = [10e6 - tones[0], 20e6 + tones[3], 70e6 - tones[6]]
    offsets = [10e6, 20e6]
    floor = [5e6, 15e6, 25e6, 35e6]
    for level in (30e-6, 60e-6):
        _, vout = record(tones + images + offsets + floor, [0.03] * 7 + [1e-3] * 3 + [2e-3] * 2 + [level] * 4,
                         span=1.6e-6, points=16000)
        assert measure.floor_rms(vout, FLOOR_TONES, 16, 64) == pytest.approx(level, rel=1e-6)


def test_floor_is_the_rms_of_unequal_bins_in_either_order():
    for levels in ([40e-6, 0, 0, 0], [0, 0, 0, 40e-6]):
        _, vout = record([5e6, 15e6, 25e6, 35e6], levels, span=1.6e-6, points=16000)
        assert measure.floor_rms(vout, FLOOR_TONES, 16, 64) == pytest.approx(20e-6, rel=1e-6)


def test_floor_without_free_bins_or_record_fails():
    _, vout = record([5e6], [1e-3], span=1.6e-6, points=16000)
    with pytest.raises(measure.MeasureError):
        measure.floor_rms(vout, range(1, 8), 15, 60)
    with pytest.raises(measure.MeasureError):
        measure.floor_rms(vout, [], 16, 64)
    _, short = record([5e6], [1e-3], span=1.6e-6, points=64)
    with pytest.raises(measure.MeasureError):
        measure.floor_rms(short, FLOOR_TONES, 16, 64)


def test_phase_delay_of_a_pure_delay_and_its_sign():
    frequencies = np.array([3.125e6, 8.125e6, 18.75e6])
    for true_delay, nominal in ((46.0e-9, 43.75e-9), (84.0e-9, 81.25e-9), (41.0e-9, 43.75e-9)):
        response = 1.3 * np.exp(-2j * np.pi * frequencies * true_delay)
        assert measure.phase_delay(frequencies, response, nominal) == pytest.approx(np.full(3, true_delay), abs=1e-15)


def test_phase_delay_of_a_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_delay([3e6, 0.0], [1, 1], 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_delay([3e6], [1, 1], 1e-9)
