# ----------------------------------------------------------------------------
# lomeas.py   Spectrum, function and settling figures of the LO outputs
# ----------------------------------------------------------------------------
"""Figures of the Orphase benches, computed from ngspice wrdata tables.

Every tone of the settled circuit is a multiple of 249.6 MHz, so a window of
one repetition period (4.006 ns) holds a whole number of periods of each.
"""

import math

import numpy as np

# ----------------------------------------------------------------------------
# Frequency plan
# ----------------------------------------------------------------------------

F_REP = 249.6e6
T_REP = 1.0 / F_REP
F0 = 32 * F_REP
F2 = F0 / 2
F16 = F0 / 16

CARRIER = {
    "ch1": F2 - F16,
    "ch2": F2,
    "ch3": F2 + F16,
}

SAMPLES = 4096


class MeasureError(Exception):
    """A waveform or mark file that cannot give a figure."""


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

def read_rows(path):
    """Header words and rows of floats of a wrdata table, each row as long as the header."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    return names, rows


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    names, rows = read_rows(path)
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: header must start with 'time' and name each column once")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    # ngspice repeats a time point at breakpoints; keep the later value
    keep = np.append(np.diff(time) > 0, True)
    return {name: data[keep, index] for index, name in enumerate(names)}


def read_marks(path):
    """Read 'kind name time' lines that a deck echoes (windows, edges)."""
    marks = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                words = line.split()
                if not words:
                    continue
                if len(words) != 3:
                    raise MeasureError(f"{path}:{number}: expected 'kind name time'")
                try:
                    marks.append((words[0], words[1], float(words[2])))
                except ValueError as error:
                    raise MeasureError(f"{path}:{number}: {error}") from error
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if not marks:
        raise MeasureError(f"{path}: no marks")
    return marks


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column '{name}' in the waveform table")
    return table[name]


# ----------------------------------------------------------------------------
# Spectrum of one coherent window
# ----------------------------------------------------------------------------

def resample(time, value, start, duration, samples=SAMPLES):
    if start < time[0] or start + duration > time[-1]:
        raise MeasureError(
            f"window {start:.4e} s + {duration:.4e} s is outside the record "
            f"{time[0]:.4e} to {time[-1]:.4e} s")
    grid = start + np.arange(samples) * (duration / samples)
    return cubic(time, value, grid)


def cubic(time, value, grid):
    """Four-point Lagrange interpolation on an uneven grid.

    At ngspice's 2 ps steps a 4.5 GHz tone keeps a floor near -100 dBc per
    bin under linear interpolation, and under -150 dBc under this one.
    """
    if len(time) < 4:
        return np.interp(grid, time, value)
    right = np.clip(np.searchsorted(time, grid), 2, len(time) - 2)
    points = [right - 2, right - 1, right, right + 1]
    result = np.zeros_like(grid)
    for i in range(4):
        weight = np.ones_like(grid)
        for j in range(4):
            if i != j:
                weight *= (grid - time[points[j]]) / (time[points[i]] - time[points[j]])
        result += weight * value[points[i]]
    return result


class Spectrum:
    """Complex tone amplitudes (peak volts) of a window of whole periods."""

    def __init__(self, time, value, start, duration=T_REP, samples=SAMPLES):
        uniform = resample(time, value, start, duration, samples)
        self.duration = duration
        self.bins = np.fft.rfft(uniform) * (2.0 / samples)
        self.bins[0] /= 2.0

    def tone(self, frequency):
        index = frequency * self.duration
        nearest = int(round(index))
        if abs(index - nearest) > 1e-6:
            raise MeasureError(f"{frequency / 1e6:.1f} MHz is not a bin of the window")
        if nearest >= len(self.bins):
            raise MeasureError(f"{frequency / 1e6:.1f} MHz is above the sampled band")
        return self.bins[nearest]

    def magnitude(self, frequency):
        return abs(self.tone(frequency))


def dbc(level, carrier):
    if carrier <= 0.0:
        raise MeasureError("no carrier")
    return 20.0 * math.log10(max(level, 1e-30) / carrier)


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def harmonic_frequencies(carrier):
    return [m * carrier for m in range(2, int(2 * F0 / carrier + 1e-9) + 1)]


def image_frequency(channel):
    if channel == "ch2":
        return None
    return 2 * F2 - CARRIER[channel]


def spur_frequencies(channel):
    """Carrier plus k*F16 up to 2*f0, less the image and exact harmonics."""
    carrier = CARRIER[channel]
    image = image_frequency(channel)
    harmonics = harmonic_frequencies(carrier)
    found = []
    for k in range(-int(carrier / F16), int((2 * F0 - carrier) / F16) + 1):
        frequency = carrier + k * F16
        if k == 0 or frequency <= 0.0:
            continue
        if image is not None and abs(frequency - image) < 1.0:
            continue
        if any(abs(frequency - h) < 1.0 for h in harmonics):
            continue
        found.append(frequency)
    return found


def ripple_frequencies():
    """Odd multiples of 249.6 MHz up to 2*f0."""
    return [j * F_REP for j in range(1, int(2 * F0 / F_REP) + 1, 2)]


def ripple_sides(spectrum, channel):
    """Ripple sidebands of one output in dBc: next above and below the
    carrier, and the worst tone at an odd multiple of 249.6 MHz."""
    carrier_frequency = CARRIER[channel]
    carrier = spectrum.magnitude(carrier_frequency)
    return {"upper": dbc(spectrum.magnitude(carrier_frequency + F_REP), carrier),
            "lower": dbc(spectrum.magnitude(carrier_frequency - F_REP), carrier),
            "worst": max(dbc(spectrum.magnitude(f), carrier) for f in ripple_frequencies())}


def output_figures(spectrum, channel):
    """Figures of one output in one channel window, in dBc and mVppd."""
    carrier_frequency = CARRIER[channel]
    carrier = spectrum.magnitude(carrier_frequency)
    figures = {
        "amplitude_mvppd": 2000.0 * carrier,
        "spur_dbc": max(dbc(spectrum.magnitude(f), carrier) for f in spur_frequencies(channel)),
        "ripple_dbc": max(dbc(spectrum.magnitude(f), carrier) for f in ripple_frequencies()),
        "harmonic_dbc": max(dbc(spectrum.magnitude(f), carrier)
                            for f in harmonic_frequencies(carrier_frequency)),
    }
    image = image_frequency(channel)
    if image is not None:
        figures["image_dbc"] = dbc(spectrum.magnitude(image), carrier)
    return figures


def iq_phase_error(spectrum_i, spectrum_q, channel):
    """Degrees by which Q misses a 90 degree lag behind I."""
    frequency = CARRIER[channel]
    lag = math.degrees(np.angle(spectrum_i.tone(frequency)) - np.angle(spectrum_q.tone(frequency)))
    return wrap_degrees(lag - 90.0)


def balance_db(amplitudes, outputs):
    """Worst channel 1 to 3 ratio over the outputs, or None without both."""
    if not all((channel, output) in amplitudes for channel in ("ch1", "ch3") for output in outputs):
        return None
    return max(abs(20.0 * math.log10(amplitudes[("ch1", output)] / amplitudes[("ch3", output)]))
               for output in outputs)


WORST = {
    "image_dbc": max,
    "spur_dbc": max,
    "ripple_dbc": max,
    "harmonic_dbc": max,
    "amplitude_mvppd": min,
}


def spectrum_figures(table, windows, out_i="lo_i", out_q="lo_q"):
    """The spectrum bench's figures over every channel window."""
    time = column(table, "time")
    collected = {name: [] for name in WORST}
    phases = []
    amplitudes = {}
    for channel, start in windows:
        if channel not in CARRIER:
            raise MeasureError(f"unknown channel '{channel}'")
        spectrum_i = Spectrum(time, column(table, out_i), start)
        spectrum_q = Spectrum(time, column(table, out_q), start)
        for spectrum, output in ((spectrum_i, "i"), (spectrum_q, "q")):
            for name, value in output_figures(spectrum, channel).items():
                collected[name].append(value)
            amplitudes[(channel, output)] = spectrum.magnitude(CARRIER[channel])
        phases.append(abs(iq_phase_error(spectrum_i, spectrum_q, channel)))

    figures = {name: WORST[name](values) for name, values in collected.items() if values}
    for (channel, output), amplitude in amplitudes.items():
        figures[f"{channel}_{output}_mvppd"] = 2000.0 * amplitude
    figures["iq_phase_deg"] = max(phases)
    balance = balance_db(amplitudes, "iq")
    if balance is not None:
        figures["balance_db"] = balance
    missing = {"image_dbc", "balance_db"} - set(figures)
    if missing:
        raise MeasureError(f"channels 1 and 3 are both needed for {sorted(missing)}")
    return figures


# ----------------------------------------------------------------------------
# Function: frequency, amplitude and quadrature of each channel
# ----------------------------------------------------------------------------

def rising_crossings(time, value):
    """Interpolated times where value rises through zero."""
    below = value[:-1] < 0.0
    above = value[1:] >= 0.0
    index = np.nonzero(below & above)[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_frequency(time, value, start, duration):
    """Frequency from a least-squares line through the rising crossings.

    Spurs move single crossings by picoseconds, which the first and last
    crossings alone would turn into a 0.15% error over one window.
    """
    inside = (time >= start) & (time <= start + duration)
    crossings = rising_crossings(time[inside], value[inside])
    if len(crossings) < 3:
        return 0.0
    slope = np.polyfit(np.arange(len(crossings)), crossings, 1)[0]
    return 1.0 / slope


def channel_check(table, channel, start, duration=T_REP, out_i="lo_i", out_q="lo_q"):
    """Frequency within 0.1%, over 100 mVppd, Q lagging I by 90 +- 45 degrees."""
    time = column(table, "time")
    expected = CARRIER[channel]
    result = {"ok": True}
    for output, name in (("i", out_i), ("q", out_q)):
        value = column(table, name)
        frequency = mean_frequency(time, value, start, duration)
        window = resample(time, value, start, duration)
        swing = 1000.0 * (window.max() - window.min())
        result[f"freq_error_{output}"] = abs(frequency / expected - 1.0)
        result[f"swing_{output}_mvppd"] = swing
        if result[f"freq_error_{output}"] > 1e-3 or swing < 100.0:
            result["ok"] = False
    spectrum_i = Spectrum(time, column(table, out_i), start, duration)
    spectrum_q = Spectrum(time, column(table, out_q), start, duration)
    error = iq_phase_error(spectrum_i, spectrum_q, channel)
    result["phase_error_deg"] = error
    if abs(error) > 45.0:
        result["ok"] = False
    return result


def mean_power(table, start, duration, names=("p_vcc", "p_vlogic")):
    time = column(table, "time")
    total = 0.0
    for name in names:
        total += float(np.mean(resample(time, column(table, name), start, duration)))
    return total


# ----------------------------------------------------------------------------
# Hop settling
# ----------------------------------------------------------------------------

def cycles(time, value, start, stop):
    """(start, period, peak-to-peak) of each whole cycle between two times."""
    inside = (time >= start) & (time <= stop)
    crossings = rising_crossings(time[inside], value[inside])
    found = []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        span = (time >= begin) & (time <= end)
        points = np.concatenate(([0.0], value[span], [0.0]))
        found.append((begin, end - begin, float(points.max() - points.min())))
    return found


def settle_time(time, value, edge, stop, period_tol=0.02, amplitude_db=1.0):
    """Seconds from edge until every later cycle matches its settled twin.

    Each cycle is compared with the cycle at the same position one or more
    repetition periods later, inside the last repetition period before stop.
    A segment with too few cycles to compare returns its whole length.
    """
    found = cycles(time, value, edge, stop)
    if len(found) < 4:
        return stop - edge
    # the settled tail is the last repetition period whose cycles all end
    # before stop
    guard = 2.0 * float(np.median([c[1] for c in found]))
    tail_start = stop - T_REP - guard
    starts = np.array([c[0] for c in found])

    # a dead gap after the edge counts as unsettled
    last_bad_end = edge
    if found[0][0] - edge > 1.5 * found[-1][1]:
        last_bad_end = found[0][0]
    for begin, period, swing in found:
        if begin >= tail_start:
            break
        shift = math.ceil((tail_start - begin) / T_REP) * T_REP
        index = int(np.argmin(abs(starts - (begin + shift))))
        twin_begin, twin_period, twin_swing = found[index]
        if abs(twin_begin - (begin + shift)) > 0.25 * twin_period or twin_begin + twin_period > stop:
            last_bad_end = begin + period
            continue
        bad_period = abs(period / twin_period - 1.0) > period_tol
        bad_swing = swing <= 0.0 or abs(20.0 * math.log10(swing / twin_swing)) > amplitude_db
        if bad_period or bad_swing:
            last_bad_end = begin + period
    return max(0.0, last_bad_end - edge)


def envelope(time, value, frequency, start, stop):
    """(start, amplitude) of the tone at frequency in each whole period between two times."""
    period = 1.0 / frequency
    if start < time[0] or stop > time[-1] or stop - start < period:
        raise MeasureError("the envelope span lies outside the record")
    found = []
    begin = start
    while begin + period <= stop * (1.0 + 1e-12):
        spectrum = Spectrum(time, value, begin, period)
        found.append((begin, spectrum.magnitude(frequency)))
        begin += period
    return found


def envelope_settle(time, value, frequency, start, reference, tolerance=0.02):
    """Time at which the tone's amplitude enters, for good, a band about its value at reference.

    The amplitude of each whole period from start is compared with that of
    the period that begins at reference; the result is the end of the last
    period before reference that lies outside the band (start if none does).
    A record that is still outside the band in the period just before the
    reference fails, because its settling cannot be told from drift.
    """
    period = 1.0 / frequency
    final = Spectrum(time, value, reference, period).magnitude(frequency)
    if final <= 0.0:
        raise MeasureError("no tone in the reference period")
    periods = envelope(time, value, frequency, start, reference)
    if len(periods) < 2:
        raise MeasureError("fewer than two periods before the reference")
    settled = start
    for begin, amplitude in periods:
        if abs(amplitude / final - 1.0) > tolerance:
            settled = begin + period
    if settled >= periods[-1][0] + period - 1e-15:
        raise MeasureError("the amplitude is still outside the band just before the reference")
    return settled


def select_channel(chan1, chan0):
    """Channel number that a select code asks for."""
    return {(0, 1): 1, (1, 1): 3}.get((chan1, chan0), 2)


def select_edges(table, after, gap=0.3e-9):
    """Times and names of the select changes after a time, from chan1/chan0.

    Bits that change within 'gap' of each other are one edge. The logic
    threshold is half the highest level seen on either pin.
    """
    time = column(table, "time")
    bits = [column(table, "chan1"), column(table, "chan0")]
    threshold = 0.5 * max(float(b.max()) for b in bits)
    if threshold <= 0.0:
        raise MeasureError("select pins never go high")
    crossings = []
    for bit in bits:
        high = bit > threshold
        index = np.nonzero(high[1:] != high[:-1])[0]
        for i in index:
            fraction = (threshold - bit[i]) / (bit[i + 1] - bit[i])
            moment = time[i] + fraction * (time[i + 1] - time[i])
            if moment > after:
                crossings.append(moment)
    crossings.sort()
    edges = []
    for moment in crossings:
        if edges and moment - edges[-1] < gap:
            continue
        edges.append(moment)

    def state(moment):
        return select_channel(*(int(np.interp(moment, time, b) > threshold) for b in bits))

    named = []
    for moment in edges:
        before = state(moment - gap)
        after_edge = state(moment + gap)
        named.append((f"{before}to{after_edge}", moment))
    return named


def hop_figures(table, edges, stop, out_i="lo_i", out_q="lo_q"):
    """Worst settling over every hop and both outputs, in ns, and each hop's."""
    time = column(table, "time")
    bounds = [t for _, t in edges] + [stop]
    each = {}
    for (name, edge), end in zip(edges, bounds[1:]):
        if end - edge < 1.5 * T_REP:
            raise MeasureError(f"hop {name}: segment of {1e9 * (end - edge):.2f} ns is too short")
        each[name] = 1e9 * max(settle_time(time, column(table, out), edge, end)
                               for out in (out_i, out_q))
    return max(each.values()), each
