# Measurements on responses, as the transistor benches define them

import numpy as np

EDGE_DROP_DB = 0.25
NOISE_BAND = (100e3, 10e6)
STOPBAND_FROM = 2.5
STOPBAND_TO = 100e6


class MeasureError(ValueError):
    pass


def log_grid(start, stop, per_decade):
    """Frequencies of ngspice's 'dec' sweep."""
    decades = np.log10(stop / start)
    count = int(np.floor(decades * per_decade + 1e-9)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def crossings(x, y, level, direction):
    """Interpolated x of every crossing of LEVEL, falling ('fall') or rising ('rise')."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    found = []
    for index in range(len(x) - 1):
        y0, y1 = y[index], y[index + 1]
        if direction == "fall" and not (y0 >= level > y1):
            continue
        if direction == "rise" and not (y0 <= level < y1):
            continue
        share = (level - y0) / (y1 - y0)
        found.append(x[index] + share * (x[index + 1] - x[index]))
    return found


def passband_edge(freq, gain_db):
    """Last frequency below the transmission zero at 0.25 dB under the gain at the first point.

    The transmission zero is the least gain between the first -3 dB fall and four times it,
    as the trim search of the transistor benches takes it.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if freq.size < 3 or freq.size != gain.size or not np.all(np.isfinite(gain)):
        raise MeasureError("response is empty, ragged or not finite")
    relative = gain - gain[0]

    falls = crossings(freq, relative, -3.0, "fall")
    if not falls:
        raise MeasureError("the response never falls 3 dB")
    f3db = falls[0]

    window = (freq >= f3db) & (freq <= 4 * f3db)
    if not np.any(window):
        raise MeasureError("no point between the -3 dB frequency and four times it")
    fzero = freq[window][np.argmin(relative[window])]

    below = freq <= fzero
    edges = crossings(freq[below], relative[below], -EDGE_DROP_DB, "fall")
    if not edges:
        raise MeasureError("no 0.25 dB fall below the transmission zero")
    return edges[-1]


def stopband_db(freq, gain_db, edge):
    """Least attenuation below the first point's gain from 2.5 times the edge to 100 MHz."""
    freq = np.asarray(freq, dtype=float)
    relative = np.asarray(gain_db, dtype=float) - gain_db[0]
    band = (freq >= STOPBAND_FROM * edge) & (freq <= STOPBAND_TO)
    if not np.any(band):
        raise MeasureError("no point in the stopband")
    return -np.max(relative[band])


def integrate_noise(freq, psd):
    """Integral of a noise density over frequency, each step taken as a power law, as ngspice does."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise MeasureError("noise density must be positive and finite")
    total = 0.0
    for index in range(len(freq) - 1):
        f0, f1 = freq[index], freq[index + 1]
        n0, n1 = psd[index], psd[index + 1]
        slope = np.log(n1 / n0) / np.log(f1 / f0)
        if abs(slope + 1) < 1e-10:
            total += n0 * f0 * np.log(f1 / f0)
        else:
            total += n0 * f0 / (1 + slope) * ((f1 / f0) ** (1 + slope) - 1)
    return total


def error_pct(value, reference):
    if reference == 0:
        raise MeasureError("reference is zero")
    return abs(value - reference) / abs(reference) * 100


def nearest_code(edges, target):
    """Code whose edge lies nearest TARGET; the lower code wins a tie, as in the trim search."""
    best = None
    for code in sorted(edges):
        distance = abs(edges[code] - target)
        if best is None or distance < best[1]:
            best = (code, distance)
    if best is None:
        raise MeasureError("no code to choose from")
    return best[0]


def worst(values, key=lambda value: value):
    """Name and value of the largest KEY among a mapping's values."""
    if not values:
        raise MeasureError("nothing to pick from")
    name = max(values, key=lambda item: key(values[item]))
    return name, values[name]
