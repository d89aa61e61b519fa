#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py   Own extraction of ssb_core: Magic's netlist with fingers merged
# ----------------------------------------------------------------------------
# Magic extracts every gate finger of a MOS PCell as a device of its own, so
# the drawn core comes out with about 1270 MOS instances where the schematic
# has 19 multi-finger ones, and the PSP model is evaluated for each. This
# script reads the flat netlist that `signoff extract` writes and replaces
# each set of parallel fingers (same model, gate, bulk, width, length and the
# same two channel nets in either order) by one instance with m = N.
#
# With m = N the kit's model multiplies the currents and charges by N and
# scales the mismatch sigma by 1/sqrt(m*w*l), as for N fingers averaged. The
# junction areas and perimeters are summed on each channel net and divided
# by N, so that every net keeps the junction area that Magic found. Every
# capacitor, resistor, bipolar and MIM line passes through unchanged, so the
# wiring capacitance is all Magic's.
#
# Usage: merge_fingers.py IN.spice -o OUT.spice
# Exits non-zero on a missing file or a device line that it cannot read.

import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREAS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def number(text, where):
    """Value of a SPICE number such as 1.9p, 10.38u or 0.01069."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    unit = match.group(2).lower()
    if unit not in SCALE:
        raise NetlistError(f"{where}: '{text}' has an unknown scale '{unit}'")
    return float(match.group(1)) * SCALE[unit]


def parse_mos(line, where):
    """Split 'Xn d g s b model k=v ...' into nets, model and parameters."""
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"{where}: a MOS line needs four nets and a model: {line}")
    name, d, g, s, b, model = words[:6]
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{where}: '{word}' is not key=value")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {name} has no {key}")
    return name, d, g, s, b, model, params


def merge(lines):
    """Lines of a flat netlist in, lines with parallel fingers merged out."""
    out = []
    groups = OrderedDict()
    slots = []
    inside = False
    for number_, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        where = f"line {number_}"
        words = line.split()
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not expected in a flat extraction")
        if words and words[0].lower() == ".subckt":
            inside = True
        if words and words[0].lower() == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            inside = False
        is_mos = (len(words) >= 6 and words[0][:1].upper() == "X"
                  and words[5].lower() in MOS_MODELS)
        if not is_mos:
            out.append(line)
            continue
        name, d, g, s, b, model, params = parse_mos(line, where)
        mult = number(params.pop("m", "1"), where)
        if mult <= 0 or mult != int(mult):
            raise NetlistError(f"{where}: {name} has m={mult}")
        rest = tuple((k, v) for k, v in params.items() if k not in AREAS and k not in ("w", "l"))
        key = (model.lower(), g, b, frozenset((d, s)),
               number(params["w"], where), number(params["l"], where), rest)
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model,
                           "w": params["w"], "l": params["l"], "rest": rest,
                           "m": 0, "area": {}}
            out.append(key)
        group = groups[key]
        group["m"] += int(mult)
        # a finger laid the other way round puts its drain area on the group's source
        flipped = d != group["d"]
        for side, keys in (("d", ("ad", "pd")), ("s", ("as", "ps"))):
            target = {"d": "s", "s": "d"}[side] if flipped else side
            for k in keys:
                if k in params:
                    key_out = ("a" if k.startswith("a") else "p") + target
                    group["area"][key_out] = (group["area"].get(key_out, 0.0)
                                              + number(params[k], where) * mult)
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    if not groups:
        raise NetlistError("no MOS device found")
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        group = groups[item]
        words = [group["name"], group["d"], group["g"], group["s"], group["b"], group["model"]]
        for k in AREAS:
            if k in group["area"]:
                words.append(f"{k}={group['area'][k] / group['m']:.6g}")
        words += [f"w={group['w']}", f"l={group['l']}"]
        words += [f"{k}={v}" for k, v in group["rest"]]
        words.append(f"m={group['m']}")
        text.append(" ".join(words))
    return text, sum(g["m"] for g in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        text, fingers, devices = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = [f"* Generated by layout/merge_fingers.py from {args.netlist}; do not edit.",
              f"* {fingers} MOS fingers merged into {devices} instances with m."]
    with open(args.out, "w") as handle:
        handle.write("\n".join(header + text) + "\n")
    print(f"merge_fingers: {fingers} MOS fingers into {devices} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
