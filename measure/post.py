#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post.py   Figures of a bench run from its waveform tables
# ----------------------------------------------------------------------------
"""Usage: post.py BENCH [RUN_FOLDER]

Reads the tables and marks that the bench deck wrote into the run folder
($SIGNOFF_DIR unless given) and prints its figures as 'name = value'.
Exits non-zero when a file is missing or cannot give a figure.
"""

import os
import sys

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
    return lomeas.spectrum_figures(table, windows(marks))


def function(folder):
    table = lomeas.read_table(os.path.join(folder, "function.txt"))
    marks = lomeas.read_marks(os.path.join(folder, "marks.txt"))
    figures = {}
    good = 0
    power = []
    for channel, start in windows(marks):
        check = lomeas.channel_check(table, channel, start)
        good += int(check["ok"])
        figures[f"{channel}_ok"] = int(check["ok"])
        figures[f"{channel}_phase_error_deg"] = check["phase_error_deg"]
        figures[f"{channel}_swing_mvppd"] = min(check["swing_i_mvppd"], check["swing_q_mvppd"])
        power.append(lomeas.mean_power(table, start, lomeas.T_REP))
    figures["channels_ok"] = good
    figures["power_mw"] = 1000.0 * max(power)
    return figures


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


def core(folder):
    table = lomeas.read_table(os.path.join(folder, "core.txt"))
    marks = lomeas.read_marks(os.path.join(folder, "marks.txt"))
    time = lomeas.column(table, "time")
    figures = {}
    amplitudes = {}
    for channel, start in windows(marks):
        image = lomeas.image_frequency(channel)
        if image is None:
            raise lomeas.MeasureError("the core bench has no channel 2 window")
        worst = []
        for output in ("tank_i", "tank_q"):
            spectrum = lomeas.Spectrum(time, lomeas.column(table, output), start)
            carrier = spectrum.magnitude(lomeas.CARRIER[channel])
            worst.append(lomeas.dbc(spectrum.magnitude(image), carrier))
            figures[f"{channel}_{output}_mvppd"] = 2000.0 * carrier
            amplitudes[(channel, output)] = carrier
        figures[f"{channel}_image_dbc"] = max(worst)
    figures["image_dbc"] = max(figures[f"{channel}_image_dbc"] for channel, _ in windows(marks))
    balance = lomeas.balance_db(amplitudes, ("tank_i", "tank_q"))
    if balance is not None:
        figures["balance_db"] = balance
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


BENCHES = {"spectrum": spectrum, "function": function, "hop": hop, "core": core}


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
