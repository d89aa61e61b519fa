#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_figures.py   Slack and violation figures of the retimer flow
# ----------------------------------------------------------------------------
"""Usage: flow_figures.py --route ROUTE.json --finish FINISH.json CORNER=REPORT ..."""

import argparse
import json
import math
import re
import sys


class FigureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corner reports
# ----------------------------------------------------------------------------

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
COUNT = re.compile(r"^max (slew|cap|fanout) violation count (\S+)\s*$")


def single(found, what):
    if len(found) != 1:
        raise FigureError(f"{what}: {len(found)} lines, expected one")
    return found[0]


def read_corner(text):
    slacks = {"max": [], "min": []}
    counts = {"slew": [], "cap": [], "fanout": []}
    for line in text.splitlines():
        match = SLACK.match(line)
        if match:
            slacks[match.group(1)].append(match.group(2))
        match = COUNT.match(line)
        if match:
            counts[match.group(1)].append(match.group(2))

    result = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        word = single(slacks[side], f"worst slack {side}")
        try:
            value = float(word)
        except ValueError:
            raise FigureError(f"worst slack {side}: '{word}' is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FigureError(f"worst slack {side}: {word}, no constrained path")
        result[name] = value
    for kind, words in counts.items():
        word = single(words, f"max {kind} violation count")
        if not word.isdigit():
            raise FigureError(f"max {kind} violation count: '{word}' is not a count")
        result[kind] = int(word)
    return result


# ----------------------------------------------------------------------------
# Flow metrics
# ----------------------------------------------------------------------------

def read_metrics(text, keys):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"metrics not readable: {error}") from None
    found = {}
    for key in keys:
        if key not in metrics:
            raise FigureError(f"metrics lack {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FigureError(f"{key}: {value!r} is not a number")
        found[key] = value
    return found


DRC = "detailedroute__route__drc_errors"
ANTENNA = "detailedroute__antenna__violating__nets"
CELLS = "finish__design__instance__count__stdcell"
AREA = "finish__design__instance__area__stdcell"


def read_route(text):
    found = read_metrics(text, (DRC, ANTENNA))
    for key, value in found.items():
        if value < 0 or value != int(value):
            raise FigureError(f"{key}: {value} is not a count")
    return {"drc": int(found[DRC]), "antenna": int(found[ANTENNA])}


def read_finish(text):
    found = read_metrics(text, (CELLS, AREA))
    return {"cells": int(found[CELLS]), "area": found[AREA]}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(corners, route):
    if not corners:
        raise FigureError("no corner reports")
    slack = min(min(c["setup"], c["hold"]) for c in corners.values())
    violations = route["drc"] + route["antenna"]
    violations += sum(c["slew"] + c["cap"] + c["fanout"] for c in corners.values())
    return slack, violations


def read_file(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route", required=True)
    parser.add_argument("--finish", required=True)
    parser.add_argument("corners", nargs="+", metavar="CORNER=REPORT")
    args = parser.parse_args(argv)

    try:
        corners = {}
        for item in args.corners:
            name, _, path = item.partition("=")
            if not name or not path:
                raise FigureError(f"'{item}' is not CORNER=REPORT")
            try:
                corners[name] = read_corner(read_file(path))
            except FigureError as error:
                raise FigureError(f"{path}: {error}") from None
        route = read_route(read_file(args.route))
        finish = read_finish(read_file(args.finish))
        slack, violations = figures(corners, route)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for name, corner in corners.items():
        print(f"{name}: setup slack {corner['setup']:.4f} ns, hold slack {corner['hold']:.4f} ns, "
              f"max slew, capacitance and fanout violations {corner['slew']}, {corner['cap']}, "
              f"{corner['fanout']}")
    print(f"routing: {route['drc']} DRC violations, {route['antenna']} antenna nets")
    print(f"cells: {finish['cells']} standard cells, {finish['area']:.1f} um2 without fill")
    print(f"slack_ns = {slack:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
