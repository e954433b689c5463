"""Tone plans of the benches, which the decks repeat by hand and the tests compare."""

import numpy as np

FULL_SCALE = 0.4

TONE_HZ = 5e6
TONE_WINDOW = (0.3e-6, 0.7e-6)

SPUR_HZ = 3e6
SPUR_WINDOW = (0.2e-6, 1.2e-6)

# odd multiples of 1.25 MHz, 2.5 MHz apart. each falls on other tones' path-rate images, which the drawn
# array puts near -70 dBc, so a pair's group delay moves by a few tens of picoseconds, and no tone
# falls on its own image
DELAY_GRID_HZ = 1.25e6
DELAY_WINDOW = (0.3e-6, 1.1e-6)
DELAY_BINS = (1, 3, 5, 7, 9, 11, 13, 15)

# amplitude of each tone a side, and phases in degrees: Schroeder's, moved to lower the peak of the sum
DELAY_AMPLITUDE = 32e-3
DELAY_PHASES = (0, 291, 238, 100, 262, 68, 125, 167)
DELAY_FLOOR_HZ = 40e6

# the single tones sit on the 625 kHz grid of the record that they are compared with
SINGLE_TONE_WINDOW = (0.3e-6, 1.9e-6)

PATH_RATE_HZ = 10e6


def delay_peak(amplitude=DELAY_AMPLITUDE, phases=DELAY_PHASES, points=160000):
    """Peak of the delay bench's differential input about its common mode, over one record."""
    time = np.arange(points) / (points * DELAY_GRID_HZ)
    total = sum(np.sin(2 * np.pi * index * DELAY_GRID_HZ * time + np.radians(phase)) for index, phase in zip(DELAY_BINS, phases))
    return 2 * amplitude * float(np.max(np.abs(total)))


def images(index, grid_per_path_rate, orders=range(1, 8)):
    """Bins of a tone's path-mismatch images, with those below DC folded back."""
    return {abs(k * grid_per_path_rate + sign * index) for k in orders for sign in (-1, 1)}


def closest(bins):
    ordered = sorted(bins)
    return min(b - a for a, b in zip(ordered, ordered[1:]))


def clashes(bins, grid_per_path_rate):
    """Pairs of tones where one sits on the other's path-rate image, or on its own, or on a third harmonic."""
    found = []
    for a in bins:
        if a in images(a, grid_per_path_rate):
            found.append((a, a))
        for b in bins:
            if a != b and (a in images(b, grid_per_path_rate) or a == 3 * b):
                found.append((a, b))
    return found

TESTMODE_SEGMENT = 0.6e-6
TESTMODE_SETTLE = 0.2e-6
TESTMODE_AVERAGE = 0.1e-6
TESTMODE_LEVEL = 0.1


def testmode_windows():
    """Averaging windows of the two levels, first in use and then for paths 0 to 7 alone."""
    windows = []
    for segment in range(9):
        start = segment * TESTMODE_SEGMENT
        half = TESTMODE_SEGMENT / 2
        high = (start + TESTMODE_SETTLE, start + TESTMODE_SETTLE + TESTMODE_AVERAGE)
        low = (start + half + TESTMODE_SETTLE, start + half + TESTMODE_SETTLE + TESTMODE_AVERAGE)
        windows.append((high, low))
    return windows


# slots of the model bench's runs, counted from the clock edge at time zero
SLOT = 12.5e-9

MODEL_TONE_WINDOW = (0.3e-6, 0.5e-6)

# whole-tap test-mode run: level A (+100 mV differential) and then B (-100 mV) in use, then paths 0 to 7
# alone at B and again at A
MODEL_IN_USE = ((16, 24), (26, 34))
MODEL_STEP_SLOT = 24
MODEL_TEST_FIRST = 36
MODEL_TEST_SPACING = 9
MODEL_LEVEL_SLOT = 106
MODEL_TESTMODE_STOP = 2247.5e-9


def model_test_windows():
    """First slot of each window that holds one path's sample alone: {path: (at A, at B)}."""
    first = {(sweep, path): MODEL_TEST_FIRST + MODEL_TEST_SPACING * (8 * sweep + path) for sweep in (0, 1) for path in range(8)}
    return {path: (first[1, path], first[0, path]) for path in range(8)}


# trim deck: codes 0 to 15 read at A in slots 4 to 19, then at B from slot 22 on, counting on past 15
TRIM_FIRST = 4
TRIM_STEP_SLOT = 20
TRIM_STOP = 475e-9


def trim_read_slots():
    """Read slot of each trim code at A and at B."""
    slots = {}
    for code in range(16):
        later = TRIM_STEP_SLOT + code
        slots[code] = (TRIM_FIRST + code, later if later >= TRIM_STEP_SLOT + 2 else later + 16)
    return slots


# paths deck: each side at +100, +50, 0, -50 and -100 mV for two slots each from slot 2
PATHS_LEVEL_SLOTS = range(2, 12)
PATHS_STOP = 151e-9


# tester bench: path 4 at delay code 4. in use, level A (+100 mV differential) and then B, the input
# stepping in slot 20; in test mode the input steps to A and back to B in path 4's charge slots, so
# each level is held for three path periods from the first read of path 4's new sample
TESTER_PATH = 4
TESTER_IN_USE = ((16, 24), (24, 32))
TESTER_IN_USE_STEP = 20
TESTER_FIRST_READS = (48, 72)
TESTER_STOP = 1101e-9
