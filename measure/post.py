#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post.py   Figures of a bench run from its waveform tables
# ----------------------------------------------------------------------------
"""Usage: post.py BENCH [RUN_FOLDER]

Reads the tables and marks that the bench deck wrote into the run folder
($SIGNOFF_DIR unless given) and prints its figures as 'name = value'.
Exits non-zero when a file is missing or cannot give a figure.
"""

import cmath
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy as np  # noqa: E402

import lomeas  # noqa: E402


def windows(marks):
    found = [(name, time) for kind, name, time in marks if kind == "window"]
    if not found:
        raise lomeas.MeasureError("no window marks")
    return found


def stop_time(marks):
    stops = [time for kind, _, time in marks if kind == "stop"]
    if len(stops) != 1:
        raise lomeas.MeasureError("expected one stop mark")
    return stops[0]


def spectrum(folder):
    table = lomeas.read_table(os.path.join(folder, "spectrum.txt"))
    marks = lomeas.read_marks(os.path.join(folder, "marks.txt"))
    figures = lomeas.spectrum_figures(table, windows(marks))
    figures.update(function(table, windows(marks)))
    powerup, operating = soa_warnings(folder, min(start for _, start in windows(marks)))
    figures["soa_powerup_warnings"] = powerup
    figures["soa_warnings"] = operating
    return figures


def function(table, found):
    """Channels that work in I and Q, and the worst window's power."""
    figures = {}
    good = 0
    power = []
    for channel, start in found:
        check = lomeas.channel_check(table, channel, start)
        good += int(check["ok"])
        figures[f"{channel}_ok"] = int(check["ok"])
        figures[f"{channel}_phase_error_deg"] = check["phase_error_deg"]
        figures[f"{channel}_swing_mvppd"] = min(check["swing_i_mvppd"], check["swing_q_mvppd"])
        power.append(lomeas.mean_power(table, start, lomeas.T_REP))
    figures["channels_ok"] = good
    figures["power_mw"] = 1000.0 * max(power)
    return figures


def trim(folder):
    """Pin amplitudes and balance of channels 1 and 3 at one trim code."""
    table = lomeas.read_table(os.path.join(folder, "trim.txt"))
    marks = lomeas.read_marks(os.path.join(folder, "marks.txt"))
    figures = lomeas.spectrum_figures(table, windows(marks))
    return {name: figures[name] for name in ("ch1_i_mvppd", "ch1_q_mvppd", "ch3_i_mvppd", "ch3_q_mvppd",
                                             "balance_db", "image_dbc")}


RIPPLE_DIFFERENTIAL = ("divider_i", "divider_q", "limiter", "gate")
RIPPLE_NODES = ("limiter_emitter", "ctl", "tail", "bias_line")


def ripple(folder):
    """Ripple sidebands at the pins and the 249.6 MHz tone along the I16 path.

    The pins give each sideband in dBc, worst over the two outputs. Each
    differential stage gives its 249.6 MHz tone in peak mV and in dB under
    its own f0/16 fundamental, and the common mode of the stage and the
    single nodes give the tone in peak mV. The divider's I16 output also
    gives the difference between alternate f0/16 periods.
    """
    table = lomeas.read_table(os.path.join(folder, "ripple.txt"))
    marks = lomeas.read_marks(os.path.join(folder, "marks.txt"))
    time = lomeas.column(table, "time")
    figures = {}
    for channel, start in windows(marks):
        if channel not in lomeas.CARRIER:
            raise lomeas.MeasureError(f"unknown channel '{channel}'")

        # pins
        sides = {"upper": [], "lower": [], "worst": []}
        for output in ("lo_i", "lo_q"):
            spectrum = lomeas.Spectrum(time, lomeas.column(table, output), start)
            for side, value in lomeas.ripple_sides(spectrum, channel).items():
                sides[side].append(value)
        for side, values in sides.items():
            figures[f"{channel}_ripple_{side}_dbc"] = max(values)

        # f0/16 path
        for stage in RIPPLE_DIFFERENTIAL:
            spectrum = lomeas.Spectrum(time, lomeas.column(table, f"{stage}_dm"), start)
            tone = spectrum.magnitude(lomeas.F_REP)
            figures[f"{channel}_{stage}_dm_ripple_mv"] = 1000.0 * tone
            figures[f"{channel}_{stage}_dm_ripple_db"] = lomeas.dbc(tone, spectrum.magnitude(lomeas.F16))
            common = lomeas.Spectrum(time, lomeas.column(table, f"{stage}_cm"), start)
            figures[f"{channel}_{stage}_cm_ripple_mv"] = 1000.0 * common.magnitude(lomeas.F_REP)
        for node in RIPPLE_NODES:
            spectrum = lomeas.Spectrum(time, lomeas.column(table, node), start)
            figures[f"{channel}_{node}_ripple_mv"] = 1000.0 * spectrum.magnitude(lomeas.F_REP)
        figures[f"{channel}_divider_i_alternate_ps"] = 1e12 * alternate_period(
            time, lomeas.column(table, "divider_i_dm"), start, time[-1])
    figures["ripple_dbc"] = max(value for name, value in figures.items() if name.endswith("_worst_dbc"))
    return figures


def alternate_period(time, value, start, stop):
    """Seconds by which alternate rising-edge periods differ, from a ripple period before start.

    Positive when the periods that begin in the first half of each ripple
    period, counted from start, are the longer. Each crossing is refined on
    the four-point interpolation, because the figures of interest are a
    fraction of a picosecond against a 4 ps step.
    """
    inside = (time >= start - lomeas.T_REP) & (time <= stop)
    span, wave = time[inside], value[inside]
    index = np.nonzero((wave[:-1] < 0.0) & (wave[1:] >= 0.0))[0]
    crossings = []
    for i in index:
        grid = np.linspace(span[i], span[i + 1], 65)
        fine = lomeas.cubic(time, value, grid)
        crossings.append(lomeas.rising_crossings(grid, fine)[0])
    periods = np.diff(crossings)
    pairs = len(periods) // 2
    if pairs < 1:
        raise lomeas.MeasureError("fewer than two whole periods for the alternate period")
    first = periods[0:2 * pairs:2]
    second = periods[1:2 * pairs:2]
    sign = 1.0 if (crossings[0] - start) % lomeas.T_REP < lomeas.T_REP / 2 else -1.0
    return sign * float(np.mean(first) - np.mean(second))


def hop(folder):
    table = lomeas.read_table(os.path.join(folder, "hop.txt"))
    marks = lomeas.read_marks(os.path.join(folder, "marks.txt"))
    starts = [time for kind, _, time in marks if kind == "start"]
    if len(starts) != 1:
        raise lomeas.MeasureError("expected one start mark")
    edges = lomeas.select_edges(table, starts[0])
    if not edges:
        raise lomeas.MeasureError("no select edges")
    worst, each = lomeas.hop_figures(table, edges, stop_time(marks))
    figures = {f"settle_{name}_ns": value for name, value in each.items()}
    figures["settle_ns"] = worst
    return figures


GATE_SETTLE_FROM = 2.0e-9


def core(folder):
    """Tank, gate and lower-pair figures of the core bench.

    gate_i and gate_q are the lower-pair gate voltages of the I16 and Q16
    paths. pair_diff and pair_sum are the difference and the sum of the two
    degeneration drops of one always-on lower pair, so their ratio is the
    pair's steering and the spectrum of pair_diff is that of its current.
    """
    table = lomeas.read_table(os.path.join(folder, "core.txt"))
    found = windows(lomeas.read_marks(os.path.join(folder, "marks.txt")))
    time = lomeas.column(table, "time")
    figures = {}
    amplitudes = {}
    worst = {"image_dbc": [], "h3_dbc": [], "tank_mvppd": [], "gate_mvppd": [],
             "gate_h3_dbc": [], "gate_phase_error_deg": [], "pair_h3_dbc": [], "steering": []}
    for channel, start in found:
        image = lomeas.image_frequency(channel)
        if image is None:
            raise lomeas.MeasureError("the core bench has no channel 2 window")
        carrier_frequency = lomeas.CARRIER[channel]
        third = lomeas.F2 - 3.0 * (carrier_frequency - lomeas.F2)

        # tanks
        images = []
        thirds = []
        for output in ("tank_i", "tank_q"):
            spectrum = lomeas.Spectrum(time, lomeas.column(table, output), start)
            carrier = spectrum.magnitude(carrier_frequency)
            images.append(lomeas.dbc(spectrum.magnitude(image), carrier))
            thirds.append(lomeas.dbc(spectrum.magnitude(third), carrier))
            figures[f"{channel}_{output}_mvppd"] = 2000.0 * carrier
            amplitudes[(channel, output)] = carrier
            worst["tank_mvppd"].append(2000.0 * carrier)
        figures[f"{channel}_image_dbc"] = max(images)
        figures[f"{channel}_h3_dbc"] = max(thirds)
        worst["image_dbc"].append(max(images))
        worst["h3_dbc"].append(max(thirds))

        # lower-pair gates; Q16 lags I16 by 90 degrees
        gates = {}
        for path in ("gate_i", "gate_q"):
            spectrum = lomeas.Spectrum(time, lomeas.column(table, path), start)
            fundamental = spectrum.magnitude(lomeas.F16)
            gates[path] = spectrum.tone(lomeas.F16)
            figures[f"{channel}_{path}_mvppd"] = 2000.0 * fundamental
            worst["gate_mvppd"].append(2000.0 * fundamental)
            worst["gate_h3_dbc"].append(lomeas.dbc(spectrum.magnitude(3.0 * lomeas.F16), fundamental))
        lag = math.degrees(cmath.phase(gates["gate_i"]) - cmath.phase(gates["gate_q"]))
        quadrature = lomeas.wrap_degrees(lag - 90.0)
        figures[f"{channel}_gate_phase_error_deg"] = quadrature
        worst["gate_phase_error_deg"].append(abs(quadrature))

        # lower pair
        current = lomeas.Spectrum(time, lomeas.column(table, "pair_diff"), start)
        pair_h3 = lomeas.dbc(current.magnitude(3.0 * lomeas.F16), current.magnitude(lomeas.F16))
        figures[f"{channel}_pair_h3_dbc"] = pair_h3
        worst["pair_h3_dbc"].append(pair_h3)
        difference = lomeas.resample(time, lomeas.column(table, "pair_diff"), start, lomeas.T_REP)
        total = lomeas.resample(time, lomeas.column(table, "pair_sum"), start, lomeas.T_REP)
        if (total <= 0.0).any():
            raise lomeas.MeasureError(f"{channel}: lower-pair tail current not positive")
        steering = float((abs(difference) / total).max())
        figures[f"{channel}_steering"] = steering
        worst["steering"].append(steering)

    figures.update(core_ripple(table, found))
    figures.update(follower_shares(table, found))

    for name, values in worst.items():
        figures[name] = min(values) if name.endswith("mvppd") else max(values)

    # gate amplitude loop: from the end of the supply ramp to 2% of its
    # value at the first window, on both gate paths
    first = min(start for _, start in found)
    figures["gate_settle_ns"] = 1e9 * max(
        lomeas.envelope_settle(time, lomeas.column(table, path), lomeas.F16, GATE_SETTLE_FROM, first)
        for path in ("gate_i", "gate_q"))

    balance = lomeas.balance_db(amplitudes, ("tank_i", "tank_q"))
    if balance is not None:
        figures["balance_db"] = balance

    # safe-operating-area warnings in operation, and the devices named
    warnings = soa_log(folder)
    powerup, operating = soa_split(warnings, first)
    figures["soa_powerup_warnings"] = powerup
    figures["soa_warnings"] = operating
    devices = {}
    for instance, moment in warnings:
        if instance is None or moment < first:
            continue
        device = re.sub(r"^[a-z]\.|\.[a-z]npn13g2$", "", instance.lower())
        device = "soa_" + re.sub(r"[^a-z0-9]+", "_", device)
        devices[device] = devices.get(device, 0) + 1
    figures.update(sorted(devices.items()))
    return figures


FOLLOWERS = ("follow_ip", "follow_in", "follow_qp", "follow_qn")


def core_ripple(table, found):
    """Supply ripple sidebands at the tanks, and the ripple tone on the gates and on ctl.

    Each channel gives the sideband above and below its carrier, worst of the
    two tanks, and the worst tone at an odd multiple of 249.6 MHz. ctl is
    given as the peak millivolts of its 249.6 MHz tone, and the gates as that
    tone against their f0/16 fundamental.
    """
    time = lomeas.column(table, "time")
    figures = {}
    worst = {"ripple_dbc": [], "gate_ripple_dbc": [], "ctl_ripple_mv": []}
    for channel, start in found:
        sides = {"upper": [], "lower": [], "worst": []}
        for output in ("tank_i", "tank_q"):
            spectrum = lomeas.Spectrum(time, lomeas.column(table, output), start)
            for side, value in lomeas.ripple_sides(spectrum, channel).items():
                sides[side].append(value)
        figures[f"{channel}_ripple_upper_dbc"] = max(sides["upper"])
        figures[f"{channel}_ripple_lower_dbc"] = max(sides["lower"])
        figures[f"{channel}_ripple_dbc"] = max(sides["worst"])
        worst["ripple_dbc"].append(max(sides["worst"]))

        gates = []
        for path in ("gate_i", "gate_q"):
            spectrum = lomeas.Spectrum(time, lomeas.column(table, path), start)
            gates.append(lomeas.dbc(spectrum.magnitude(lomeas.F_REP), spectrum.magnitude(lomeas.F16)))
        figures[f"{channel}_gate_ripple_dbc"] = max(gates)
        worst["gate_ripple_dbc"].append(max(gates))

        figures[f"{channel}_ctl_ripple_mv"] = 1000.0 * ripple_tone(time, lomeas.column(table, "ctl"), start)
        worst["ctl_ripple_mv"].append(figures[f"{channel}_ctl_ripple_mv"])

    figures.update((name, max(values)) for name, values in worst.items())
    return figures


def ripple_tone(time, value, start):
    """Peak volts of the 249.6 MHz tone in one window, less the window's drift.

    ctl still creeps by some millivolts where the loop sits at its cap, and a
    ramp leaks into every bin of a window. The drift is the step from the
    window's start to one period later, which a periodic signal does not
    have, taken out as a straight line.
    """
    samples = lomeas.SAMPLES
    span = lomeas.resample(time, value, start, lomeas.T_REP * (samples + 1) / samples, samples + 1)
    steps = np.arange(samples)
    window = span[:-1] - (span[-1] - span[0]) * steps / samples
    return 2.0 * abs(np.fft.rfft(window)[1]) / samples


def follower_shares(table, found):
    """Least emitter current of each gate follower over the windows, as a share of its mean."""
    time = lomeas.column(table, "time")
    figures = {}
    for name in FOLLOWERS:
        current = lomeas.column(table, name)
        shares = []
        for channel, start in found:
            window = lomeas.resample(time, current, start, lomeas.T_REP)
            mean = float(window.mean())
            if mean <= 0.0:
                raise lomeas.MeasureError(f"{channel}: {name} has no positive mean current")
            shares.append(float(window.min()) / mean)
        figures[f"{name}_least_share"] = min(shares)
    figures["follower_least_share"] = min(figures[f"{name}_least_share"] for name in FOLLOWERS)
    return figures


def soa_warnings(folder, operating_from):
    """Safe-operating-area warnings in the run's log, before and after a time."""
    return soa_split(soa_log(folder), operating_from)


def soa_split(warnings, operating_from):
    before = sum(moment < operating_from for _, moment in warnings)
    return before, len(warnings) - before


def soa_log(folder):
    """(instance or None, time) of each safe-operating-area warning in the run's log.

    ngspice prints them only under .option warn=1, and stops after maxwarns
    of them, so a deck without the option, or a log that reached the cap,
    cannot give the figure.
    """
    try:
        with open(os.path.join(folder, "run.sp")) as handle:
            deck = handle.read()
        with open(os.path.join(folder, "run.log")) as handle:
            log = handle.read()
    except OSError as error:
        raise lomeas.MeasureError(f"{error.filename}: {error.strerror}") from error
    options = re.findall(r"^\s*\.options?\b(.*)$", deck, re.IGNORECASE | re.MULTILINE)
    if not any(re.search(r"\bwarn\s*=\s*1\b", line) for line in options):
        raise lomeas.MeasureError("the deck does not set .option warn=1")
    caps = [int(m.group(1)) for line in options for m in [re.search(r"\bmaxwarns\s*=\s*(\d+)", line)] if m]
    if not caps:
        raise lomeas.MeasureError("the deck does not set maxwarns, whose default cuts the count short")
    cap = caps[-1]

    warnings = []
    for line in log.splitlines():
        if "has exceeded" not in line:
            continue
        found = re.search(r"\bTime:\s*(\S+)", line)
        try:
            moment = float(found.group(1))
        except (AttributeError, ValueError) as error:
            raise lomeas.MeasureError(f"unreadable warning: {line.strip()}") from error
        named = re.search(r"Instance:\s*(\S+)", line)
        warnings.append((named.group(1) if named else None, moment))
    if len(warnings) >= cap:
        raise lomeas.MeasureError(f"the log holds {len(warnings)} warnings, the maxwarns cap")
    return warnings


# ----------------------------------------------------------------------------
# MOS limits
# ----------------------------------------------------------------------------

MOS_WARNING = re.compile(r"OSDI\(debug\) n\.(\S+)\.n(sg13_(lv|hv)_[np]mos): PSP103VA: "
                         r"(V[gdsb]{2})=(\S+) has exceeded (V[gdsb]{2})_max=(\S+)\s*$")
MOS_MARKS = ("xmsoa_start", "xmsoa_end")

# The hv cards give VDB and VSB 1.6 V, the lv value, against 3.0 V for VDS.
# An hv nmos with its source on gnd at VDS = 3.0 V has VDB = 3.0 V, so the
# card contradicts itself; hv junctions are judged at 3.0 V and those between
# 1.6 and 3.0 V are printed apart (doc/design_review.rst, MOS limits).
HV_JUNCTION_LIMIT = 3.0


def mos_warnings(path):
    """(line, device, kind, limit, volts) of each PSP limit warning, and the lines of each mark."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise lomeas.MeasureError(f"{path}: {error.strerror}") from error
    warnings = []
    marks = {name: [] for name in MOS_MARKS}
    for number, line in enumerate(lines):
        if "PSP103VA" not in line:
            continue
        found = MOS_WARNING.search(line)
        if found is None or found.group(4).lower() != found.group(6).lower():
            raise lomeas.MeasureError(f"unreadable warning: {line.strip()}")
        device, kind, limit = found.group(1).lower(), found.group(3), found.group(4).lower()
        try:
            volts = abs(float(found.group(5)))
            float(found.group(7))
        except ValueError as error:
            raise lomeas.MeasureError(f"unreadable warning: {line.strip()}") from error
        if device in marks:
            marks[device].append(number)
        else:
            warnings.append((number, device, kind, limit, volts))
    return warnings, marks


def mos_soa_figures(path):
    """MOS limit excesses by device and limit, in power-up and in operation."""
    warnings, marks = mos_warnings(path)
    if not marks["xmsoa_start"] or not marks["xmsoa_end"]:
        raise lomeas.MeasureError("the log lacks a mark device's warning, so the limits were not checked")
    start = marks["xmsoa_start"][0]
    if marks["xmsoa_end"][-1] < start:
        raise lomeas.MeasureError("the end mark precedes the start mark")

    worst = {}
    for number, device, kind, limit, volts in warnings:
        phase = "powerup" if number < start else "operation"
        junction = kind == "hv" and limit in ("vdb", "vsb") and volts <= HV_JUNCTION_LIMIT
        key = (phase, "hv_junction" if junction else "excess", device, limit)
        worst[key] = max(worst.get(key, 0.0), volts)

    figures = {}
    for phase in ("powerup", "operation"):
        figures[f"{phase}_excesses"] = sum(1 for key in worst if key[:2] == (phase, "excess"))
        figures[f"{phase}_hv_junction"] = sum(1 for key in worst if key[:2] == (phase, "hv_junction"))
    for (phase, group, device, limit), volts in sorted(worst.items()):
        name = re.sub(r"[^a-z0-9]+", "_", f"{phase}_{group}_{device}_{limit}")
        figures[name] = volts
    return figures


def mos_soa(folder):
    return mos_soa_figures(os.path.join(folder, "run.log"))


# ----------------------------------------------------------------------------
# Gate amplitude loop gain
# ----------------------------------------------------------------------------

def tone_phasors(time, value, start, length, frequencies, carrier=lomeas.F16, harmonics=8,
                 drift_order=1, samples=lomeas.SAMPLES):
    """Phasors P of the tones in value = Re(P exp(j 2 pi f t)), t the run's own time.

    A least-squares fit with a straight-line drift and the carrier's
    harmonics beside the tones, so that the loop's last settling stays out
    of them. A higher drift order is not used: a cubic over the window
    follows most of one cycle of the lowest tone, and the fit then splits
    that tone between the two with large opposite parts.
    """
    grid = start + np.arange(samples) * (length / samples)
    signal = lomeas.resample(time, value, start, length, samples)
    drift = 2.0 * (grid - start) / length - 1.0
    columns = [np.polynomial.legendre.Legendre.basis(order)(drift) for order in range(drift_order + 1)]
    for frequency in list(frequencies) + [m * carrier for m in range(1, harmonics + 1)]:
        columns += [np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)]
    solution, _, rank, _ = np.linalg.lstsq(np.array(columns).T, signal, rcond=None)
    if rank < len(columns):
        raise lomeas.MeasureError("tone fit is singular: a tone falls on a carrier harmonic or on another tone")
    first = drift_order + 1
    return [complex(solution[first + 2 * k], -solution[first + 1 + 2 * k]) for k in range(len(frequencies))]


def break_loop_gain(voltage_run, current_run):
    """Loop gain at a resistive break from two injections at one frequency.

    Each run is (v_x, v_y, i): v_x the driving side (ctl), v_y the loaded
    side (ctlg), and i the injected current, from x to y across the
    resistor in the voltage run and from ground into y in the current run.
    The two runs fix the resistor, the load admittance Y at y, and the
    driving side's Thevenin form v_x = -H v_y - Z_x i_xy, so the loop gain
    at y is H / (1 + (Z_x + R) Y). Returns (gain, R).
    """
    vx1, vy1, iv = voltage_run
    vx2, vy2, ii = current_run
    conductance, admittance = np.linalg.solve(np.array([[vx1 - vy1, -vy1], [vx2 - vy2, -vy2]]),
                                              np.array([-iv, -ii]))
    forward, source = np.linalg.solve(np.array([[vy1, admittance * vy1], [vy2, conductance * (vx2 - vy2)]]),
                                      np.array([-vx1, -vx2]))
    resistance = 1.0 / conductance
    return complex(forward / (1.0 + (source + resistance) * admittance)), complex(resistance)


def phase_margin(frequencies, gains):
    """Crossover and phase margin, worst over every unity crossing.

    Magnitude and unwrapped phase are interpolated linearly in log frequency
    between the two tones on either side of a crossing.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0) or np.any(gains == 0):
        raise lomeas.MeasureError("loop gain needs two or more rising, nonzero tones")
    level = np.log(np.abs(gains))
    phase = np.degrees(np.unwrap(np.angle(gains)))
    crossings = []
    for k in range(len(frequencies) - 1):
        if level[k] == 0.0 or level[k] * level[k + 1] < 0.0:
            share = level[k] / (level[k] - level[k + 1])
            log_frequency = math.log(frequencies[k]) + share * math.log(frequencies[k + 1] / frequencies[k])
            at_crossing = phase[k] + share * (phase[k + 1] - phase[k])
            crossings.append((lomeas.wrap_degrees(180.0 + at_crossing), math.exp(log_frequency)))
    if level[-1] == 0.0:
        crossings.append((lomeas.wrap_degrees(180.0 + phase[-1]), frequencies[-1]))
    if not crossings:
        raise lomeas.MeasureError("loop gain does not cross unity between the tones")
    return min(crossings)


def gate_loop(folder):
    marks = lomeas.read_marks(os.path.join(folder, "marks.txt"))
    found = {kind: value for kind, _, value in marks}
    if set(found) != {"window", "length", "tones"} or len(marks) != 3:
        raise lomeas.MeasureError("expected one window, length and tones mark")
    start, length, count = found["window"], found["length"], int(found["tones"])
    if count < 2 or count != found["tones"]:
        raise lomeas.MeasureError("the tones mark must be a whole number of two or more")
    frequencies = [k / length for k in range(1, count + 1)]

    runs = []
    for name, injected in (("gate_v.txt", "inj_v"), ("gate_i.txt", "inj_i")):
        table = lomeas.read_table(os.path.join(folder, name))
        time = lomeas.column(table, "time")
        runs.append([tone_phasors(time, lomeas.column(table, column), start, length, frequencies)
                     for column in ("ctl", "ctlg", injected)])
    for run, name in zip(runs, ("voltage", "current")):
        if min(abs(tone) for tone in run[2]) == 0.0:
            raise lomeas.MeasureError(f"the {name} run injected nothing")

    figures = {}
    gains = []
    resistances = []
    for k, frequency in enumerate(frequencies):
        gain, resistance = break_loop_gain([column[k] for column in runs[0]], [column[k] for column in runs[1]])
        gains.append(gain)
        resistances.append(resistance)
        megahertz = round(frequency / 1e6)
        figures[f"gain_db_{megahertz}mhz"] = 20.0 * math.log10(abs(gain))
        figures[f"phase_deg_{megahertz}mhz"] = math.degrees(cmath.phase(gain))
    margin, crossover = phase_margin(frequencies, gains)
    figures["crossover_mhz"] = crossover / 1e6
    figures["phase_margin_deg"] = margin
    figures["probe_ohm"] = float(np.median([value.real for value in resistances]))
    return figures


def cpu_seconds(folder):
    """ngspice's analysis time from the run's log, where there is one."""
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            for line in handle:
                if line.startswith("Total analysis time (seconds)"):
                    return float(line.split("=")[1])
    except (OSError, ValueError, IndexError):
        return None
    return None


BENCHES = {"spectrum": spectrum, "hop": hop, "core": core, "ripple": ripple, "trim": trim, "mos_soa": mos_soa,
           "gate_loop": gate_loop}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("post.py: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except lomeas.MeasureError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cpu = cpu_seconds(folder)
    if cpu is None:
        print("post.py: no CPU time in run.log", file=sys.stderr)
    else:
        print(f"cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
