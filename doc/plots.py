#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   Datasheet plots from the plot runs
# ----------------------------------------------------------------------------
"""Usage: plots.py SPECTRUM_RUN HOP_RUN TRIM_SUMMARY OUT_FOLDER

SPECTRUM_RUN and HOP_RUN are the run folders of one typical signoff sim run
of the spectrum and hop benches, TRIM_SUMMARY is build/trim/summary.txt of
make trim-sweep. Exits non-zero when an input cannot give its plot.
"""

import datetime
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import lomeas  # noqa: E402
import post  # noqa: E402

WIDTH_IN = 8.0
HEIGHT_IN = 5.0
DPI = 100
NETLIST = "extracted ssb_core, other blocks schematic"
FLOOR_DBC = -100.0

CHANNEL_NAMES = {"ch1": "Channel 1", "ch2": "Channel 2", "ch3": "Channel 3"}
PROCESSES = ("typical", "slow_cold", "fast_cold")
PROCESS_LABELS = {"typical": "typical", "slow_cold": "slow", "fast_cold": "fast"}
SUMMARY_HEADER = "corner code ch1_i_mvppd ch3_i_mvppd ch1_q_mvppd ch3_q_mvppd balance_db"


# ----------------------------------------------------------------------------
# Trim sweep summary
# ----------------------------------------------------------------------------

def read_trim_summary(path):
    """Rows of make trim-sweep's summary, and the code chosen for each process.

    Returns ({process: {code: figures}}, {process: code}). Every process must
    have codes 0 to 7 once each, and its 'best' line must name the code with
    the smallest balance, or the summary is refused.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise lomeas.MeasureError(f"{path}: {error.strerror}") from error
    if not lines or " ".join(lines[0]) != SUMMARY_HEADER:
        raise lomeas.MeasureError(f"{path}: first line is not the trim summary header")

    names = SUMMARY_HEADER.split()[2:]
    sweep = {}
    stated = {}
    for number, words in enumerate(lines[1:], start=2):
        try:
            if words[0] == "best":
                if len(words) != 6 or words[2] != "code" or words[4] != "balance_db":
                    raise ValueError("expected 'best CORNER code N balance_db X'")
                stated[words[1]] = int(words[3])
                float(words[5])
                continue
            if len(words) != len(names) + 2:
                raise ValueError(f"{len(words)} columns, header has {len(names) + 2}")
            code = int(words[1])
            values = [float(word) for word in words[2:]]
        except (ValueError, IndexError) as error:
            raise lomeas.MeasureError(f"{path}:{number}: {error}") from error
        if not 0 <= code <= 7:
            raise lomeas.MeasureError(f"{path}:{number}: code {code} outside 0 to 7")
        codes = sweep.setdefault(words[0], {})
        if code in codes:
            raise lomeas.MeasureError(f"{path}:{number}: code {code} of {words[0]} given twice")
        codes[code] = dict(zip(names, values))

    if not sweep:
        raise lomeas.MeasureError(f"{path}: no rows")
    chosen = {}
    for process, codes in sweep.items():
        if sorted(codes) != list(range(8)):
            raise lomeas.MeasureError(f"{path}: {process} lacks codes {sorted(set(range(8)) - set(codes))}")
        best = min(codes, key=lambda code: codes[code]["balance_db"])
        if stated.get(process) != best:
            raise lomeas.MeasureError(
                f"{path}: {process} best line names code {stated.get(process)}, "
                f"the smallest balance is at code {best}")
        chosen[process] = best
    return sweep, chosen


# ----------------------------------------------------------------------------
# Run labels
# ----------------------------------------------------------------------------

def run_date(path):
    moment = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d")


def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True,
                                squeeze=False)
    return plt, figure, [row[0] for row in axes]


def save(plt, figure, path):
    from PIL import Image

    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # a 128-colour palette keeps each committed PNG near a third of its RGBA size
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=128)
    small.save(path, optimize=True)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# Output spectrum of each channel
# ----------------------------------------------------------------------------

def tone_classes(channel):
    """Frequency in Hz of each tone class that the spectrum figures judge."""
    carrier = lomeas.CARRIER[channel]
    image = lomeas.image_frequency(channel)
    return {
        "carrier": [carrier],
        "image": [image] if image is not None else [],
        "spurs": lomeas.spur_frequencies(channel),
        "ripple": lomeas.ripple_frequencies(),
        "harmonics": lomeas.harmonic_frequencies(carrier),
    }


def spectrum_levels(time, value, channel, start):
    """dBc of every bin from 249.6 MHz to 2*f0 in the channel's window."""
    spectrum = lomeas.Spectrum(time, value, start)
    carrier = spectrum.magnitude(lomeas.CARRIER[channel])
    frequencies = np.arange(1, int(round(2 * lomeas.F0 / lomeas.F_REP)) + 1) * lomeas.F_REP
    levels = np.array([lomeas.dbc(spectrum.magnitude(f), carrier) for f in frequencies])
    return frequencies, levels


def worst_tones(frequencies, levels, classes):
    """(frequency, dBc) of the highest tone of each class other than the carrier."""
    bins = {int(round(f / lomeas.F_REP)): index for index, f in enumerate(frequencies)}
    worst = {}
    for name, members in classes.items():
        indices = [bins[int(round(f / lomeas.F_REP))] for f in members
                   if int(round(f / lomeas.F_REP)) in bins]
        if name == "carrier" or not indices:
            continue
        top = max(indices, key=lambda index: levels[index])
        worst[name] = (frequencies[top], levels[top])
    return worst


STYLE = {
    "carrier": ("#000000", "carrier"),
    "image": ("#d03030", "image (limit -30 dBc)"),
    "spurs": ("#3050d0", "spurs at k x 499.2 MHz (limit -25 dBc)"),
    "ripple": ("#e08000", "ripple, odd k x 249.6 MHz (limit -40 dBc)"),
    "harmonics": ("#20a060", "carrier harmonics (reported)"),
}
LIMITS = {"image": -30.0, "spurs": -25.0, "ripple": -40.0}


def plot_spectrum(table, channel, start, label, path):
    time = lomeas.column(table, "time")
    frequencies, levels = spectrum_levels(time, lomeas.column(table, "lo_i"), channel, start)
    classes = tone_classes(channel)
    worst = worst_tones(frequencies, levels, classes)
    for name, (frequency, level) in worst.items():
        print(f"{channel} lo_i worst {name:9s} {frequency / 1e6:8.1f} MHz {level:7.1f} dBc")

    plt, figure, (axis,) = new_figure()
    bins = np.round(frequencies / lomeas.F_REP).astype(int)
    for name, (colour, legend) in STYLE.items():
        wanted = {int(round(f / lomeas.F_REP)) for f in classes[name]}
        mask = np.array([b in wanted for b in bins])
        if not mask.any():
            continue
        shown = np.maximum(levels[mask], FLOOR_DBC)
        axis.vlines(frequencies[mask] / 1e9, FLOOR_DBC, shown, colors=colour, linewidth=1.6)
        axis.plot(frequencies[mask] / 1e9, shown, "o", color=colour, markersize=4, label=legend)
        if name in LIMITS:
            axis.axhline(LIMITS[name], color=colour, linestyle=":", linewidth=1.0)
            frequency, level = worst[name]
            axis.annotate(f"{level:.1f}", (frequency / 1e9, max(level, FLOOR_DBC)),
                          textcoords="offset points", xytext=(4, 4), fontsize=8, color=colour)

    axis.set_xlim(0.0, 2 * lomeas.F0 / 1e9 + 0.3)
    axis.set_ylim(FLOOR_DBC, 8.0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dBc")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    carrier_mhz = lomeas.CARRIER[channel] / 1e6
    axis.set_title(f"{CHANNEL_NAMES[channel]} ({carrier_mhz:.1f} MHz), lo_i at typical, "
                   f"4.006 ns window from {start * 1e9:.1f} ns\n{label}", fontsize=9)
    figure.tight_layout()
    save(plt, figure, path)


def spectrum_plots(folder, out):
    table = lomeas.read_table(os.path.join(folder, "spectrum.txt"))
    found = post.windows(lomeas.read_marks(os.path.join(folder, "marks.txt")))
    label = (f"signoff sim spectrum --corner typical, run of "
             f"{run_date(os.path.join(folder, 'spectrum.txt'))}, {NETLIST}")
    for channel, start in found:
        plot_spectrum(table, channel, start, label, os.path.join(out, f"spectrum_{channel}.png"))


# ----------------------------------------------------------------------------
# Hop transient
# ----------------------------------------------------------------------------

def hop_plot(folder, path):
    table = lomeas.read_table(os.path.join(folder, "hop.txt"))
    marks = lomeas.read_marks(os.path.join(folder, "marks.txt"))
    starts = [moment for kind, _, moment in marks if kind == "start"]
    if len(starts) != 1:
        raise lomeas.MeasureError("expected one start mark")
    stop = post.stop_time(marks)
    edges = lomeas.select_edges(table, starts[0])
    if not edges:
        raise lomeas.MeasureError("no select edges")
    _, settling = lomeas.hop_figures(table, edges, stop)
    time = lomeas.column(table, "time")

    plt, figure, (upper, lower) = new_figure(2)
    for output, colour in (("lo_i", "#3050d0"), ("lo_q", "#d03030")):
        found = lomeas.cycles(time, lomeas.column(table, output), starts[0], stop)
        begins = np.array([c[0] for c in found]) * 1e9
        upper.plot(begins, [1e-9 / c[1] for c in found], ".", color=colour, markersize=2.5, label=output)
        lower.plot(begins, [1000.0 * c[2] for c in found], ".", color=colour, markersize=2.5, label=output)

    for name, edge in edges:
        settled = edge + 1e-9 * settling[name]
        for axis in (upper, lower):
            axis.axvline(edge * 1e9, color="#000000", linewidth=0.8)
            axis.axvspan(edge * 1e9, settled * 1e9, color="#c0c0c0", alpha=0.5, linewidth=0)
            axis.axvline((edge + 6e-9) * 1e9, color="#808080", linestyle=":", linewidth=0.8)
        source, target = name.split("to")
        upper.annotate(f"{source} to {target}\n{settling[name]:.2f} ns", (edge * 1e9, 4.93),
                       textcoords="offset points", xytext=(3, 0), fontsize=8, va="top")

    for frequency in lomeas.CARRIER.values():
        upper.axhline(frequency / 1e9, color="#808080", linewidth=0.4)
    upper.set_ylim(3.3, 4.95)
    upper.set_ylabel("1 / cycle period (GHz)")
    lower.set_ylabel("cycle swing (mVppd)")
    lower.set_xlabel("time (ns)")
    lower.set_xlim(starts[0] * 1e9, stop * 1e9)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    lower.legend(loc="lower right", fontsize=8)
    upper.set_title("Hops at typical: select edge (solid), settled (grey), 6 ns limit (dotted)\n"
                    f"signoff sim hop --corner typical, run of {run_date(os.path.join(folder, 'hop.txt'))}, "
                    f"{NETLIST}", fontsize=9)
    figure.tight_layout()
    save(plt, figure, path)


# ----------------------------------------------------------------------------
# Trim sweep
# ----------------------------------------------------------------------------

def trim_plot(summary, path):
    sweep, chosen = read_trim_summary(summary)
    missing = [process for process in PROCESSES if process not in sweep]
    if missing:
        raise lomeas.MeasureError(f"{summary}: no rows for {', '.join(missing)}")

    plt, figure, (upper, lower) = new_figure(2)
    colours = {"typical": "#000000", "slow_cold": "#3050d0", "fast_cold": "#d03030"}
    codes = list(range(8))
    for process in PROCESSES:
        colour = colours[process]
        rows = sweep[process]
        tag = PROCESS_LABELS[process]
        upper.plot(codes, [rows[c]["ch1_i_mvppd"] for c in codes], "o-", color=colour, markersize=3,
                   label=f"{tag}, ch1")
        upper.plot(codes, [rows[c]["ch3_i_mvppd"] for c in codes], "s--", color=colour, markersize=3,
                   label=f"{tag}, ch3")
        lower.plot(codes, [rows[c]["balance_db"] for c in codes], "o-", color=colour, markersize=3, label=tag)
        best = chosen[process]
        lower.plot([best], [rows[best]["balance_db"]], "o", markersize=9, markerfacecolor="none",
                   markeredgecolor=colour)

    upper.axhline(300.0, color="#808080", linestyle=":", linewidth=0.8)
    lower.axhline(1.5, color="#808080", linestyle=":", linewidth=0.8)
    upper.set_ylabel("lo_i amplitude (mVppd)")
    lower.set_ylabel("|ch1 / ch3| (dB)")
    lower.set_xlabel("trim code")
    lower.set_xticks(codes)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    upper.set_ylim(200.0, 1200.0)
    upper.legend(loc="upper right", fontsize=7, ncol=3)
    lower.legend(loc="upper center", fontsize=7, ncol=3)
    upper.set_title("Trim sweep at 27 C for each process, at the pins, chosen code circled, limits dotted\n"
                    f"make trim-sweep, run of {run_date(summary)}, {NETLIST}", fontsize=9)
    figure.tight_layout()
    save(plt, figure, path)


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    spectrum_run, hop_run, summary, out = argv[1:]
    try:
        spectrum_plots(spectrum_run, out)
        hop_plot(hop_run, os.path.join(out, "hop.png"))
        trim_plot(summary, os.path.join(out, "trim.png"))
    except lomeas.MeasureError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
