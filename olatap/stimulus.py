"""Tone plans of the benches, which the decks repeat by hand and the tests compare."""

TONE_HZ = 5e6
TONE_WINDOW = (0.3e-6, 0.7e-6)

SPUR_HZ = 3e6
SPUR_WINDOW = (0.2e-6, 1.2e-6)

DELAY_GRID_HZ = 625e3
DELAY_WINDOW = (0.3e-6, 1.9e-6)
DELAY_BINS = (1, 5, 9, 13, 20, 26, 30)

PATH_RATE_HZ = 10e6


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
