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
        carrier_frequency = lomeas.CARRIER[channel]

        # pins
        sides = {"upper": [], "lower": [], "worst": []}
        for output in ("lo_i", "lo_q"):
            spectrum = lomeas.Spectrum(time, lomeas.column(table, output), start)
            carrier = spectrum.magnitude(carrier_frequency)
            sides["upper"].append(lomeas.dbc(spectrum.magnitude(carrier_frequency + lomeas.F_REP), carrier))
            sides["lower"].append(lomeas.dbc(spectrum.magnitude(carrier_frequency - lomeas.F_REP), carrier))
            sides["worst"].append(lomeas.output_figures(spectrum, channel)["ripple_dbc"])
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


BENCHES = {"spectrum": spectrum, "hop": hop, "core": core, "ripple": ripple, "trim": trim}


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
