# ----------------------------------------------------------------------------
# modelfit.py   Model parameters from the block runs
# ----------------------------------------------------------------------------
"""Parameters of the real-number model, taken from ngspice tables.

Phasors are complex peak amplitudes referred to time zero of the run, so a
tone reads Re{P exp(j 2 pi f t)} and windows that open at other times can be
compared.
"""

import cmath
import math

import numpy as np

import lomeas
from lomeas import MeasureError

F2 = lomeas.F2
F16 = lomeas.F16


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_ac(path, names):
    """Read a wrdata table of complex AC vectors: frequency, then re and im of each name."""
    header, rows = lomeas.read_rows(path)
    expected = ["frequency"] + [name for name in names for _ in (0, 1)]
    if header != expected:
        raise MeasureError(f"{path}: header {header} is not {expected}")
    data = np.array(rows)
    columns = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}
    return data[:, 0], columns


def phasor(time, value, start, frequency):
    """Tone of a 4.006 ns window, referred to time zero."""
    tone = lomeas.Spectrum(time, value, start).tone(frequency)
    return tone * cmath.exp(-2j * math.pi * frequency * start)


# ----------------------------------------------------------------------------
# Gilbert cells
# ----------------------------------------------------------------------------

# window, tank: the cell alone in that tank, and its select state
CELL_WINDOWS = {
    ("i2_ch1", "tank_i"): ("ii", "ch1"),
    ("i2_ch1", "tank_q"): ("qq", "ch1"),
    ("q2_ch1", "tank_i"): ("iq", "ch1"),
    ("q2_ch1", "tank_q"): ("qi", "ch1"),
    ("q2_ch3", "tank_i"): ("iq", "ch3"),
    ("q2_ch3", "tank_q"): ("qi", "ch3"),
    ("i2_ch3", "tank_i"): ("ii", "ch3"),
    ("i2_ch3", "tank_q"): ("qq", "ch3"),
}

UPPER = F2 + F16
LOWER = F2 - F16


def cell_voltages(table, windows):
    """Upper and lower sideband tank phasors of each cell in each state."""
    time = lomeas.column(table, "time")
    starts = dict(windows)
    found = {}
    for (window, tank), key in CELL_WINDOWS.items():
        if window not in starts:
            raise MeasureError(f"no window '{window}'")
        value = lomeas.column(table, tank)
        found[key] = (phasor(time, value, starts[window], UPPER),
                      phasor(time, value, starts[window], LOWER))
    return found


# bus run and tank: the cell alone in that tank (compare.spice's windows)
BUS_CELLS = {
    ("i2", "tank_i"): "ii",
    ("i2", "tank_q"): "qq",
    ("q2", "tank_i"): "iq",
    ("q2", "tank_q"): "qi",
}

COMPARE_WINDOWS = (("ch1", 26.0e-9), ("ch3", 36.0e-9))


def bus_voltages(tables):
    """Upper and lower sideband tank phasors of each cell, from the two bus runs.

    tables maps "i2" and "q2" to the tables of the runs with that bus alone.
    """
    found = {}
    for (bus, tank), cell in BUS_CELLS.items():
        if bus not in tables:
            raise MeasureError(f"no run of the {bus} bus")
        time = lomeas.column(tables[bus], "time")
        value = lomeas.column(tables[bus], tank)
        for state, start in COMPARE_WINDOWS:
            found[(cell, state)] = (phasor(time, value, start, UPPER), phasor(time, value, start, LOWER))
    return found


def carrier_corrections(table, windows, voltages):
    """Each mixer's carrier with both buses running over the sum of its cells alone.

    The cells are taken at half the tank swing, one bus at a time. This ratio,
    one a tank and channel, scales the wanted sideband of both cells to the
    full swing; the unwanted sideband stays as the cells gave it.
    """
    time = lomeas.column(table, "time")
    starts = dict(windows)
    corrections = {}
    for channel, window, frequency in (("ch1", "both_ch1", LOWER), ("ch3", "both_ch3", UPPER)):
        if window not in starts:
            raise MeasureError(f"no window '{window}'")
        side = 0 if frequency == UPPER else 1
        for tank, cells in (("tank_i", ("ii", "iq")), ("tank_q", ("qi", "qq"))):
            both = phasor(time, lomeas.column(table, tank), starts[window], frequency)
            alone = sum(voltages[(cell, channel)][side] for cell in cells)
            if abs(alone) == 0.0:
                raise MeasureError(f"{tank} {channel}: no carrier from the cells alone")
            corrections[(tank, channel)] = both / alone
    return corrections


def decompose(upper, lower):
    """Amplitudes and f0/2 and f0/16 phases (degrees) of a cell's two sidebands.

    upper = a_u exp(j(lo2 + lo16)) and lower = a_l exp(j(lo2 - lo16)). Adding
    180 degrees to both phases gives the same pair, so lo16 is taken within
    +-90 degrees.
    """
    if abs(upper) == 0.0 or abs(lower) == 0.0:
        raise MeasureError("a cell gave no sideband")
    sum_phase = cmath.phase(upper)
    difference = lomeas.wrap_degrees(math.degrees(cmath.phase(upper) - cmath.phase(lower)))
    lo16 = difference / 2.0
    lo2 = lomeas.wrap_degrees(math.degrees(sum_phase) - lo16)
    return abs(upper), abs(lower), lo2, lo16


# ----------------------------------------------------------------------------
# Tank
# ----------------------------------------------------------------------------

def tank_admittance(parameters, frequency):
    g, c, l, r = parameters
    omega = 2.0 * math.pi * frequency
    return g + 1j * omega * c + 1.0 / (r + 1j * omega * l)


def fit_tank(frequency, impedance):
    """Shunt G, C, and coil L with series R, fitted to a differential impedance."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = 1.0 / np.asarray(impedance, dtype=complex)
    omega = 2.0 * np.pi * frequency
    if len(frequency) < 8 or not np.all(np.isfinite(admittance)):
        raise MeasureError("tank sweep too short or not finite")

    # lossless coil first: Im Y = w C - (1/L)/w
    centre = 2.0 * np.pi * F2
    basis = np.column_stack([omega / centre, -centre / omega])
    (c, inverse_l), *_ = np.linalg.lstsq(basis, admittance.imag, rcond=None)
    c, inverse_l = c / centre, inverse_l * centre
    if c <= 0.0 or inverse_l <= 0.0:
        raise MeasureError("tank sweep shows no resonance")
    start = np.array([max(admittance.real.mean(), 1e-6), c, 1.0 / inverse_l, 1e-3])

    # then the coil's loss, by Gauss-Newton on scaled parameters
    scale = start.copy()
    scale[3] = 1.0
    x = start / scale
    for _ in range(50):
        def residual(point):
            model = tank_admittance(point * scale, frequency)
            error = (model - admittance) / np.abs(admittance)
            return np.concatenate([error.real, error.imag])
        base = residual(x)
        jacobian = np.empty((len(base), len(x)))
        for k in range(len(x)):
            step = np.zeros(len(x))
            step[k] = 1e-6 * max(abs(x[k]), 1e-3)
            jacobian[:, k] = (residual(x + step) - base) / step[k]
        delta, *_ = np.linalg.lstsq(jacobian, -base, rcond=None)
        x = x + delta
        x[3] = max(x[3], 0.0)
        if np.max(np.abs(delta)) < 1e-10:
            break
    parameters = tuple(x * scale)
    if min(parameters[:3]) <= 0.0:
        raise MeasureError("tank fit gave a negative element")
    worst = float(np.max(np.abs(tank_admittance(parameters, frequency) - admittance) / np.abs(admittance)))
    if worst > 0.02:
        raise MeasureError(f"tank fit misses the sweep by {100 * worst:.1f}%")
    return parameters


# ----------------------------------------------------------------------------
# f0/16 path
# ----------------------------------------------------------------------------

def notch_frequency(frequency, positive, negative):
    """Frequency of the polyphase notch.

    The ratio of the reversed-sequence response to the forward one is
    (1 - f/fn)/(1 + f/fn) in magnitude, zero at the notch and free of the
    ladder's poles.
    """
    ratio = np.abs(np.asarray(negative)) / np.abs(np.asarray(positive))
    k = int(np.argmin(ratio))
    if k == 0 or k == len(ratio) - 1:
        raise MeasureError("the notch lies outside the sweep")
    # parabola through the three points around the least, on a log frequency
    x = np.log(np.asarray(frequency[k - 1:k + 2], dtype=float))
    y = np.log(ratio[k - 1:k + 2])
    a, b, _ = np.polyfit(x, y, 2)
    if a <= 0.0:
        return float(frequency[k])
    return float(math.exp(-b / (2.0 * a)))


def fit_poles(frequency, positive, notch, low=100e6, high=3e9):
    """Three real poles (Hz), fitted to the positive-sequence magnitude less the notch's."""
    frequency = np.asarray(frequency, dtype=float)
    keep = (frequency >= low) & (frequency <= high)
    if keep.sum() < 8:
        raise MeasureError("filter sweep too short")
    f = frequency[keep]
    ratio = f / notch
    ladder = np.abs(np.asarray(positive)[keep]) / ((1.0 + ratio) / np.sqrt(1.0 + ratio ** 2))
    target = np.log(ladder)

    def model(x):
        gain, poles = x[0], np.exp(x[1:])
        return gain - 0.5 * np.sum(np.log1p((f[:, None] / poles[None, :]) ** 2), axis=1)

    x = np.array([target[0], math.log(1e9), math.log(2e9), math.log(4e9)])
    damping = 1e-3
    error = model(x) - target
    for _ in range(200):
        jacobian = np.empty((len(f), 4))
        for k in range(4):
            step = np.zeros(4)
            step[k] = 1e-6
            jacobian[:, k] = (model(x + step) - model(x)) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        trial = x - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
        trial[1:] = np.clip(trial[1:], math.log(50e6), math.log(100e9))
        trial_error = model(trial) - target
        if np.sum(trial_error ** 2) < np.sum(error ** 2):
            x, error = trial, trial_error
            damping = max(damping / 3.0, 1e-9)
        else:
            damping *= 10.0
        if damping > 1e9:
            break
    if float(np.max(np.abs(error))) > 0.05:
        raise MeasureError(f"three poles miss the filter by {float(np.max(np.abs(error))):.3f} neper")
    return sorted(float(p) for p in np.exp(x[1:]))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_parameters(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            if not math.isfinite(value):
                raise MeasureError(f"parameter {name} is not finite")
            handle.write(f"{name} {value:.9e}\n")


def core_parameters(voltages, corrections, tank_sweeps, trim_code, filter_sweep):
    """Every tank, cell and filter parameter of the model.

    voltages maps (cell, state) to its upper and lower tank phasors;
    corrections, where given, maps (tank, channel) to the full-swing ratio of
    the wanted sideband; tank_sweeps maps each code to (frequency, impedance
    of tank I, of tank Q); filter_sweep is (frequency, positive-sequence and
    negative-sequence responses of the I16 gate).
    """
    values = {}
    tanks = {}
    for code in range(8):
        if code not in tank_sweeps:
            raise MeasureError(f"no tank sweep at code {code}")
        frequency, impedance_i, impedance_q = tank_sweeps[code]
        for tank, impedance in (("i", impedance_i), ("q", impedance_q)):
            g, c, l, r = fit_tank(frequency, impedance)
            tanks[(tank, code)] = (g, c, l, r)
            values[f"tank_{tank}_g_{code}"] = g
            values[f"tank_{tank}_c_{code}"] = c
            values[f"tank_{tank}_l_{code}"] = l
            values[f"tank_{tank}_r_{code}"] = r

    # cell currents: tank voltage over the fitted tank at the run's code
    for (tank_name, channel), ratio in (corrections or {}).items():
        values[f"swing_{tank_name}_{channel}_db"] = 20.0 * math.log10(abs(ratio))
        values[f"swing_{tank_name}_{channel}_deg"] = math.degrees(cmath.phase(ratio))
    for (cell, state), (upper, lower) in voltages.items():
        tank = "i" if cell in ("ii", "iq") else "q"
        tank_name = "tank_" + tank
        if corrections:
            if state == "ch3":
                upper = upper * corrections[(tank_name, state)]
            else:
                lower = lower * corrections[(tank_name, state)]
        parameters = tanks[(tank, trim_code)]
        current_upper = upper * tank_admittance(parameters, UPPER)
        current_lower = lower * tank_admittance(parameters, LOWER)
        up, low, lo2, lo16 = decompose(current_upper, current_lower)
        values[f"cell_{cell}_{state}_up_a"] = up
        values[f"cell_{cell}_{state}_low_a"] = low
        values[f"cell_{cell}_{state}_lo2_deg"] = lo2
        values[f"cell_{cell}_{state}_lo16_deg"] = lo16

    frequency, positive, negative = filter_sweep
    notch = notch_frequency(frequency, positive, negative)
    poles = fit_poles(frequency, positive, notch)
    for k, pole in enumerate(poles, start=1):
        values[f"rc_pole_{k}_hz"] = pole
    values["notch_hz"] = notch
    return values


# ----------------------------------------------------------------------------
# Output path
# ----------------------------------------------------------------------------

def read_sweep(path, name):
    """Read a wrdata table of one real vector against its sweep."""
    header, rows = lomeas.read_rows(path)
    if len(header) != 2 or header[1] != name:
        raise MeasureError(f"{path}: not a sweep of '{name}'")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def soft_limit(x, level, knee):
    """x / (1 + |x/level|^knee)^(1/knee): linear, then flat at +-level."""
    return x / (1.0 + np.abs(x / level) ** knee) ** (1.0 / knee)


def fit_limit(sweep, output, reach):
    """Gain, level and knee of g*x through soft_limit, fitted to a DC transfer within +-reach.

    The fit takes the odd part of the transfer, so an offset does not count
    as compression.
    """
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    keep = np.abs(sweep) <= reach
    if keep.sum() < 10:
        raise MeasureError("DC sweep too short")
    # the odd part, free of the offsets that mismatch gives the path
    x = sweep[keep]
    order = np.argsort(sweep)
    y = (output[keep] - np.interp(-x, sweep[order], output[order])) / 2.0
    small = np.abs(x) <= reach / 8
    slope = np.polyfit(x[small], y[small], 1)[0]
    if slope == 0.0:
        raise MeasureError("the path passes nothing")
    best = None
    for knee in np.linspace(1.0, 10.0, 37):
        for level in np.geomspace(0.05, 20.0, 241):
            error = float(np.sum((soft_limit(slope * x, level, knee) - y) ** 2))
            if best is None or error < best[0]:
                best = (error, level, knee)
    _, level, knee = best
    worst = float(np.max(np.abs(soft_limit(slope * x, level, knee) - y)))
    if worst > 0.03 * np.max(np.abs(y)):
        raise MeasureError(f"the soft limit misses the DC transfer by {worst * 1e3:.1f} mV")
    return abs(slope), level, knee


def describing_gain(gain, level, knee, amplitude):
    """Fundamental gain of soft_limit(g*x) for a sine of the given amplitude."""
    phase = np.linspace(0.0, 2.0 * np.pi, 512, endpoint=False)
    wave = soft_limit(gain * amplitude * np.sin(phase), level, knee)
    return float(2.0 * np.mean(wave * np.sin(phase)) / amplitude)


def output_parameters(tank_ac, tank_dc, direct_ac, direct_dc, lo_amplitude):
    """Gain, pole and soft limit of the tank path; channel 2 amplitude and phase.

    tank_ac and direct_ac are (frequency, gain) at channels 1, 2 and 3. The
    pole is set by the gain at channels 1 and 3, the compression by the DC
    transfer, and channel 2 by the f0/2 drive of the cells run (lo_amplitude,
    peak differential volts) through the f0/2 path. A path whose gain does
    not fall from channel 1 to 3 is taken as flat.
    """
    frequency, gain = tank_ac
    magnitude = np.abs(np.asarray(gain))
    if len(magnitude) != 3 or magnitude.min() <= 0.0:
        raise MeasureError("output path AC needs channels 1, 2 and 3")
    f1, f3 = float(frequency[0]), float(frequency[2])
    ratio = (magnitude[0] / magnitude[2]) ** 2
    if ratio <= 1.0 + 1e-9:
        pole = 1e12
    else:
        pole2 = (f3 ** 2 - ratio * f1 ** 2) / (ratio - 1.0)
        if pole2 <= 0.0:
            raise MeasureError("output path gain falls from channel 1 to 3 faster than one pole can")
        pole = math.sqrt(pole2)
    high = float(magnitude[0] * math.sqrt(1.0 + (f1 / pole) ** 2))

    _, limit, knee = fit_limit(*tank_dc, reach=0.6)

    _, direct_gain = direct_ac
    direct_slope, direct_limit, direct_knee = fit_limit(*direct_dc, reach=0.6)
    roll = float(abs(direct_gain[1])) / direct_slope
    direct = describing_gain(direct_slope, direct_limit, direct_knee, lo_amplitude) * lo_amplitude * roll
    return {
        "out_gain": high,
        "out_pole_hz": pole,
        "out_limit_v": limit,
        "out_knee": knee,
        "direct_amp_v": direct,
        "direct_deg": math.degrees(cmath.phase(direct_gain[1])),
    }
