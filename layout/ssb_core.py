# ----------------------------------------------------------------------------
# ssb_core.py   Drawn SSB core from IHP PCells and plain wiring
# ----------------------------------------------------------------------------

import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import VIA_PITCH, Channel, Sheet, um

SCHEMATIC = "circuit/ssb_core.spice"


# ============================================================================
# Device table, read from the schematic
# ============================================================================

def read_devices(path):
    """{subcircuit: {instance: (nodes, model, {param: value})}}, in schematic order."""
    table, current, lines = {}, None, []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = table.setdefault(words[1], {})
            PORTS[words[1]] = [word for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            current[words[0]] = (plain[:-1], plain[-1], params)
    return table


def value(text):
    """A SPICE number with an SI suffix, in SI units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    return float(found[1]) * scale.get(found[2], 1)


PORTS = {}
DEVICES = read_devices(SCHEMATIC)
MOS_KINDS = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmosHV"}


def size(cell, name, key):
    return DEVICES[cell][name][2][key]


# ============================================================================
# Gilbert cell
# ============================================================================
# Lower pairs: each device is four units of a quarter of its fingers, placed
# in one row in mirrored ABBA order with a dummy unit at each end.

LOWER_ORDER = ["XMa1", "XMa2", "XMb1", "XMb2", "XMb2", "XMb1", "XMa2", "XMa1"] * 2
UNITS = 4


def draw_cell(sheet):
    cell = sheet.cell("ssb_cell")
    nets = {name: nodes for name, (nodes, _, _) in DEVICES["ssb_cell"].items()}

    def mos_params(name, parts=1):
        w = value(size("ssb_cell", name, "w")) / parts
        ng = int(size("ssb_cell", name, "ng")) // parts
        return {"w": um(w), "l": size("ssb_cell", name, "l"), "ng": ng}

    tail = mos_params("XMt", 2)
    lower = mos_params("XMa1", UNITS)
    switch = mos_params("XSa")
    resistor = {"w": size("ssb_cell", "XRa1", "w"), "l": size("ssb_cell", "XRa1", "l")}
    unit = sheet.size("nmos", lower)
    tail_box = sheet.size("nmos", tail)
    unit_pitch = unit.width() + 600
    width = max(2 * tail_box.width() + 3000, (len(LOWER_ORDER) + 2) * unit_pitch + 2000)
    center = width // 2

    # ground rail and tail device
    sheet.tie(cell, 400, 300, width - 400, 1300)
    sheet.track(cell, "Metal2", 800, 0, width, 1000)
    for x in range(1000, width - 500, 2000):
        sheet.via(cell, x, 800, 1)
    sheet.pin(cell, "Metal2", 200, 800, "gnd")
    tails = [sheet.mos(cell, "nmos", tail, center - 500 - tail_box.width(), 2000),
             sheet.mos(cell, "nmos", tail, center + 500, 2000)]
    tail_y = tails[0].active.center().y
    for device in tails:
        for strip in device.sources:
            sheet.rect(cell, "Metal1", strip.left, 700, strip.right, strip.bottom)
        for strip in device.drains:
            sheet.stack(cell, strip.center().x, tail_y, 1, 3, rows=3)
        sheet.gate_bar(cell, device, "top")
    sheet.track(cell, "Metal3", tail_y, tails[0].box.left, tails[1].box.right, 1500)
    vbn_y = tails[0].gate_m1.center().y
    sheet.track(cell, "Metal2", vbn_y, 0, width, 400)
    for device in tails:
        for x in range(device.gate_m1.left + 400, device.gate_m1.right - 200, 2000):
            sheet.via(cell, x, vbn_y, 1)
    sheet.pin(cell, "Metal2", 200, vbn_y, "vbn")

    # tail switches
    select_y = {"sela": vbn_y + 1000, "selb": vbn_y + 1800}
    switch_box = sheet.size("nmosHV", switch)
    switch_bottom = select_y["selb"] + 1500
    switches = {"XSa": sheet.mos(cell, "nmosHV", switch, center - 3000 - switch_box.width(), switch_bottom),
                "XSb": sheet.mos(cell, "nmosHV", switch, center + 3000, switch_bottom)}
    switch_y = switch_bottom + switches["XSa"].active.height() // 2
    for name, device in switches.items():
        drain, gate, source, _ = nets[name]
        bar = sheet.gate_bar(cell, device, "bottom")
        oxide = device.boxes("ThickGateOx")[0]
        sheet.rect(cell, "ThickGateOx", oxide.left, bar.bottom - 500, oxide.right, oxide.top)
        y = select_y[gate]
        sheet.track(cell, "Metal2", y, 0, bar.center().x + 1000, 400)
        sheet.pin(cell, "Metal2", 200, y, gate)
        sheet.column(cell, "Metal1", bar.center().x, y - 200, bar.top, 400)
        sheet.via(cell, bar.center().x, y, 1)
        for strip in device.sources:
            sheet.stack(cell, strip.center().x, switch_y, 1, 3, rows=3)
    sheet.track(cell, "Metal3", switch_y, switches["XSa"].box.left, switches["XSb"].box.right, 1500)
    sheet.column(cell, "Metal3", center, tail_y, switch_y, 1500)

    # degeneration resistors
    top = switches["XSa"].active.top
    tank_y = {"ca": top + 900, "cb": top + 1700}
    for name, device in switches.items():
        y = tank_y[nets[name][0]]
        for strip in device.drains:
            sheet.rect(cell, "Metal1", strip.left, strip.top, strip.right, y)
            sheet.via(cell, strip.center().x, y, 1)
    for y in tank_y.values():
        sheet.track(cell, "Metal2", y, 1000, width - 1000, 400)
    res_box = sheet.size("rsil", resistor)
    pitch = res_box.width() + 2000
    order = ["XRa1", "XRb1", "XRb2", "XRa2"]
    left = center - (len(order) * pitch - 2000) // 2 - res_box.left
    res_bottom = tank_y["cb"] + 1500 - res_box.bottom
    resistors = {name: sheet.res(cell, resistor, left + n * pitch, res_bottom) for n, name in enumerate(order)}
    for name, device in resistors.items():
        end = device.ends[0]
        x, y = end.center().x, tank_y[nets[name][1]]
        sheet.stack(cell, x, end.center().y, 1, 3)
        sheet.column(cell, "Metal3", x, y - 200, end.center().y, 500)
        sheet.via(cell, x, y, 2)

    # source tracks of the lower pairs
    top = max(device.ends[1].top for device in resistors.values())
    source_y = {net: top + 1000 + 800 * n for n, net in enumerate(["sa1", "sb1", "sb2", "sa2"])}
    for y in source_y.values():
        sheet.track(cell, "Metal2", y, 1000, width - 1000, 400)
    for name, device in resistors.items():
        end = device.ends[1]
        x, y = end.center().x, source_y[nets[name][0]]
        sheet.stack(cell, x, end.center().y, 1, 3)
        sheet.column(cell, "Metal3", x, end.center().y, y + 200, 500)
        sheet.via(cell, x, y, 2)

    # lower pair row
    row_y = max(source_y.values()) + 1500
    x = center - (len(LOWER_ORDER) + 2) * unit_pitch // 2
    units = []
    for name in ["dummy"] + LOWER_ORDER + ["dummy"]:
        units.append((name, sheet.mos(cell, "nmos", lower, x, row_y)))
        x += unit_pitch
    active = units[0][1].active
    drain_y = {"e1": active.bottom + active.height() // 4, "e2": active.bottom + 3 * active.height() // 4}
    for y in drain_y.values():
        sheet.track(cell, "Metal3", y, units[1][1].box.left, units[-2][1].box.right, 800)
    gate_y = {"inp": active.top + 1300, "inn": active.top + 2900}
    for net, y in gate_y.items():
        sheet.track(cell, "Metal2", y, 0, width - 1000, 400)
        sheet.pin(cell, "Metal2", 200, y, net)
    tie_y = gate_y["inn"] + 800
    sheet.tie(cell, 1000, tie_y, width - 1000, tie_y + 1000)
    for name, device in units:
        bar_y = device.active.bottom - 500
        sheet.rect(cell, "Metal1", device.strips[0].left, bar_y - 130, device.strips[-1].right, bar_y + 130)
        for strip in device.sources:
            sheet.rect(cell, "Metal1", strip.left, bar_y, strip.right, strip.bottom)
        x = device.box.center().x
        if name == "dummy":
            sheet.gate_bar(cell, device, "top", full=True)
            for strip in device.drains:
                sheet.rect(cell, "Metal1", strip.left, bar_y, strip.right, strip.bottom)
            sheet.column(cell, "Metal1", x, device.gate_m1.bottom, tie_y + 500, 400)
            continue
        sheet.gate_bar(cell, device, "top")
        drain, gate, source, _ = nets[name]
        for strip in device.drains:
            sheet.stack(cell, strip.center().x, drain_y[drain], 1, 3, rows=2)
        sheet.column(cell, "Metal1", x, device.gate_m1.bottom, gate_y[gate] + 200, 400)
        sheet.via(cell, x, gate_y[gate], 1)
        sheet.column(cell, "Metal1", x, source_y[source] - 200, bar_y, 400)
        sheet.via(cell, x, source_y[source], 1)

    # switching quads: each device is four instances, pair 1 in the upper row and
    # pair 2 in the lower one, each row in common centroid (a b b a a b b a)
    quad = {"Nx": int(size("ssb_cell", "XQ1a", "Nx"))}
    box = sheet.size("npn13G2", quad)
    gap = 2000
    column = box.width() + gap
    rows = {"upper": ["XQ1a", "XQ2a", "XQ2b", "XQ1b", "XQ1c", "XQ2c", "XQ2d", "XQ1d"],
            "lower": ["XQ3a", "XQ4a", "XQ4b", "XQ3b", "XQ3c", "XQ4c", "XQ4d", "XQ3d"]}
    quad_x = center - (8 * box.width() + 7 * gap) // 2 - box.left
    lower_y = tie_y + 1000 + 1500 + box.top
    upper_y = lower_y - 2 * box.bottom + gap
    places = {}
    for row, (y, flip) in (("upper", (upper_y, False)), ("lower", (lower_y, True))):
        for n, name in enumerate(rows[row]):
            places[name] = (quad_x + n * column, y, flip, n + (row == "lower"))
    quads = {name: sheet.npn(cell, quad, x, y, flip) for name, (x, y, flip, _) in places.items()}
    middle = (upper_y + lower_y) // 2
    lo_y = {"lop": middle + 1100, "lon": middle - 1100}
    right_end = max(device.box.right for device in quads.values())
    for net, y in lo_y.items():
        sheet.track(cell, "Metal3", y, 0, right_end, 600)
        sheet.pin(cell, "Metal3", 200, y, net)
    for name, device in quads.items():
        bar = device.base
        # the two devices of a column climb to their LO tracks on opposite sides
        x = bar.left + 400 if places[name][3] % 2 == 0 else bar.right - 400
        y = lo_y[nets[name][1]]
        sheet.rect(cell, "Metal1", x - 200, min(y - 200, bar.center().y), x + 200, max(y + 200, bar.center().y))
        sheet.stack(cell, x, y, 1, 3)

    # emitters down to the lower pairs
    for row in rows.values():
        a, b = quads[row[0]].emitter, quads[row[-1]].emitter
        sheet.track(cell, "Metal2", a.center().y, a.right - 100, b.left + 100, 800)
    middle_x = (quads["XQ1b"].emitter.right + quads["XQ1c"].emitter.left) // 2
    emitter_x = {"e1": middle_x - 1000, "e2": middle_x + 1000}
    for net, name in (("e1", "XQ1b"), ("e2", "XQ3b")):
        x, y = emitter_x[net], quads[name].emitter.center().y
        sheet.stack(cell, x, y, 2, 4)
        sheet.column(cell, "Metal4", x, drain_y[net] - 300, y + 300, 600)
        sheet.via(cell, x, drain_y[net], 3)

    # collectors up to the outputs
    # outputs 3 um apart, since their coupling loads the tank differentially
    top = quads["XQ1a"].box.top
    out_y = {"outp": top + 1200, "outn": top + 4200}
    # outputs run from the quad to the edge shared with the mirrored cell, and no further
    for net, y in out_y.items():
        sheet.track(cell, "Metal3", y, quads["XQ1a"].box.left, width, 600)
        sheet.pin(cell, "Metal3", width - 200, y, net)
    for upper, lower_name in zip(rows["upper"], rows["lower"]):
        if nets[upper][0] != nets[lower_name][0]:
            raise RuntimeError(f"{upper} and {lower_name} share a collector column but not a net")
        x = quads[upper].collector.center().x
        for name in (upper, lower_name):
            # an Nx=1 collector bar lies closer to the emitter, so the stack sits 0.1 um away from it
            bar, emitter = quads[name].collector.center().y, quads[name].emitter.center().y
            sheet.stack(cell, x, bar + (100 if bar > emitter else -100), 1, 4, columns=3)
        y = out_y[nets[upper][0]]
        sheet.pins.setdefault("ssb_cell_collectors", {}).setdefault(nets[upper][0], []).append(x)
        sheet.column(cell, "Metal4", x, quads[lower_name].collector.center().y - 300, y + 300, 800)
        sheet.via(cell, x, y, 3, columns=2)
    return cell


# ============================================================================
# Tank: fixed capacitors, shunts and both trim banks of one tank
# ============================================================================
# The caps sit in one row, mirrored about the tank's middle, with the p and n
# banks interleaved bit by bit. Top plates join on TopMetal1: p above the row,
# n below it. Switches sit above their capacitors.

TANK_ORDER = [("XCt", "p"), ("XC2", "p"), ("XC1", "n"), ("XC0", "p"),
              ("XC0", "n"), ("XC1", "p"), ("XC2", "n"), ("XCt", "n")]


def straight(w, l):
    """rsil as one straight PCell of the schematic's size; the PCell draws no bends."""
    return {"w": w, "l": l}


def cap_params(w, l):
    return {"w": w, "l": l}


def draw_tank(sheet, width):
    cell = sheet.cell("ssb_tank")
    trim = DEVICES["ssb_trim"]
    caps = {"XCt": cap_params(size("ssb_core", "XCtip", "w"), size("ssb_core", "XCtip", "l"))}
    switches = {}
    for bit in range(3):
        caps[f"XC{bit}"] = cap_params(trim[f"XC{bit}"][2]["w"], trim[f"XC{bit}"][2]["l"])
        params = trim[f"XM{bit}"][2]
        switches[f"XC{bit}"] = ({"w": params["w"], "l": params["l"], "ng": int(params["ng"])}, trim[f"XM{bit}"][0][1])
    shunt = straight(size("ssb_core", "XRtip", "w"), size("ssb_core", "XRtip", "l"))

    # cap row
    boxes = [sheet.size("cmim", caps[name]) for name, _ in TANK_ORDER]
    gap = 3000
    total = sum(box.width() for box in boxes) + gap * (len(boxes) - 1)
    x = width - total // 2
    row_y = 5200
    placed = []
    for (name, side), box in zip(TANK_ORDER, boxes):
        device = sheet.cap(cell, caps[name], x - box.left, row_y - box.bottom)
        placed.append((name, side, device))
        x += box.width() + gap
    row_top = max(device.box.top for _, _, device in placed)
    left_end, right_end = placed[0][2].box.left, placed[-1][2].box.right

    # top plates
    n_bar = (1000, 3000)
    p_bar = (row_top + 2000, row_top + 4000)
    shunt_box = sheet.size("rsil", shunt)
    shunt_x = {"p": left_end - 4000 - shunt_box.right, "n": right_end + 4000 - shunt_box.left}
    shunts = {side: sheet.res(cell, shunt, x, row_y + 800 - shunt_box.bottom) for side, x in shunt_x.items()}
    node_x = {side: device.terminals[0].center().x for side, device in shunts.items()}
    sheet.rect(cell, "TopMetal1", node_x["p"] - 1000, p_bar[0], placed[5][2].box.center().x + 1000, p_bar[1])
    sheet.rect(cell, "TopMetal1", node_x["p"] - 1000, n_bar[0], node_x["p"] + 1000, p_bar[1])
    sheet.rect(cell, "TopMetal1", placed[2][2].box.center().x - 1000, n_bar[0], node_x["n"] + 1000, n_bar[1])
    sheet.rect(cell, "TopMetal1", node_x["n"] - 1000, n_bar[0], node_x["n"] + 1000, n_bar[1])
    for name, side, device in placed:
        plate = device.boxes("TopMetal1")[0]
        x = plate.center().x
        if side == "p":
            sheet.rect(cell, "TopMetal1", x - 1000, plate.top - 1000, x + 1000, p_bar[1])
        else:
            sheet.rect(cell, "TopMetal1", x - 1000, n_bar[0], x + 1000, plate.bottom + 1000)
    for side, device in shunts.items():
        end = device.terminals[0]
        sheet.stack(cell, end.center().x, end.center().y, 1, 6)
        sheet.rect(cell, "TopMetal1", end.center().x - 1000, n_bar[0], end.center().x + 1000, end.center().y + 820)
    down_y = (n_bar[0] + n_bar[1]) // 2
    for side in ("p", "n"):
        sheet.stack(cell, node_x[side], down_y, 4, 6)
    sheet.pins["ssb_tank_nodes"] = {side: (node_x[side], down_y) for side in ("p", "n")}

    # shunt supply ends, above everything else
    vcc_y = max(device.terminals[1].center().y for device in shunts.values()) + 1500
    sheet.track(cell, "Metal2", vcc_y, node_x["p"] - 6000, node_x["n"] + 6000, 600)
    for side, device in shunts.items():
        end = device.terminals[1]
        sheet.column(cell, "Metal1", end.center().x, end.center().y, vcc_y, 400)
        sheet.via(cell, end.center().x, vcc_y, 1)
    sheet.pin(cell, "Metal2", node_x["p"] - 5800, vcc_y, "vcc")

    # ground tie, switches and trim lines
    extension_y = p_bar[1] + 2000
    tie_y = extension_y + 1500
    sheet.tie(cell, left_end, tie_y, right_end, tie_y + 1000)
    sheet.track(cell, "Metal2", tie_y + 500, left_end - 1000, right_end, 600)
    fixed = [device.box.center().x for name, _, device in placed if name == "XCt"]
    for x in range(left_end + 1000, right_end - 500, 4000):
        if min(abs(x - other) for other in fixed) > 2000:
            sheet.via(cell, x, tie_y + 500, 1)
    sheet.pin(cell, "Metal2", left_end - 800, tie_y + 500, "gnd")
    switch_y = tie_y + 2000
    trim_y = {}
    for name, side, device in placed:
        plate = device.boxes("Metal5")[0]
        x = plate.center().x
        if name == "XCt":
            sheet.rect(cell, "Metal5", x - 500, plate.top - 100, x + 500, tie_y + 800)
            sheet.stack(cell, x, tie_y + 500, 1, 5, columns=2)
            continue
        sheet.rect(cell, "Metal5", x - 500, plate.top - 100, x + 500, extension_y + 300)
        sheet.stack(cell, x, extension_y, 3, 5)
        params, gate = switches[name]
        box = sheet.size("nmos", params)
        switch = sheet.mos(cell, "nmos", params, x - box.width() // 2, switch_y)
        middle = switch.active.center().y
        for strip in switch.sources:
            sheet.rect(cell, "Metal1", strip.left, tie_y + 500, strip.right, strip.bottom)
        for strip in switch.drains:
            sheet.stack(cell, strip.center().x, middle, 1, 3, rows=3)
        drains = switch.drains
        sheet.track(cell, "Metal3", middle, drains[0].center().x - 300, drains[-1].center().x + 300, 1000)
        sheet.column(cell, "Metal3", drains[0].center().x, extension_y - 300, middle, 600)
        sheet.rect(cell, "Metal3", min(x, drains[0].center().x) - 300, extension_y - 300, max(x, drains[0].center().x) + 300, extension_y + 300)
        bar = sheet.gate_bar(cell, switch, "top")
        bit = int(name[-1])
        y = bar.top + 1000 + 800 * bit
        trim_y[gate] = y
        sheet.column(cell, "Metal1", bar.center().x, bar.bottom, y + 200, 400)
        sheet.via(cell, bar.center().x, y, 1)
    for net, y in trim_y.items():
        sheet.track(cell, "Metal2", y, left_end - 1000, right_end, 400)
        sheet.pin(cell, "Metal2", left_end - 800, y, net)
    return cell


# ============================================================================
# Device pins for channel wiring
# ============================================================================
# Each helper brings a device's terminals to Metal3 points on the side that
# faces the channel below (or above, for the MOS row).

def npn_points(sheet, cell, device):
    base, collector, emitter = device.base, device.collector, device.emitter
    xb, xe, xc = base.left + 250, emitter.center().x, collector.right - 250
    yb, yc = base.bottom - 1000, collector.top + 1000
    sheet.column(cell, "Metal1", xb, yb - 200, base.top, 400)
    sheet.stack(cell, xb, yb, 1, 3)
    sheet.column(cell, "Metal1", xc, collector.bottom, yc + 200, 400)
    sheet.stack(cell, xc, yc, 1, 3)
    sheet.via(cell, xe, emitter.center().y, 2)
    return {"C": (xc, yc), "B": (xb, yb), "E": (xe, emitter.center().y)}


def res_points(sheet, cell, device):
    """The lower end in place, the upper one moved beside the body so its column runs down past it."""
    low, high = device.terminals
    sheet.stack(cell, low.center().x, low.center().y, 1, 3)
    x = device.box.right + 800
    sheet.track(cell, "Metal1", high.center().y, high.center().x, x + 200, 400)
    sheet.stack(cell, x, high.center().y, 1, 3)
    return [(low.center().x, low.center().y), (x, high.center().y)]


def cap_points(sheet, cell, device):
    """Top plate through a TopMetal1 tab under the cap, bottom plate through a Metal5 tab at its side."""
    plate, top = device.boxes("Metal5")[0], device.boxes("TopMetal1")[0]
    xt, yt = top.center().x, plate.bottom - 1800
    sheet.column(cell, "TopMetal1", xt, yt - 820, top.bottom + 900, 1800)
    sheet.stack(cell, xt, yt, 3, 6)
    xb, yb = plate.right + 1500, plate.bottom + 700
    sheet.rect(cell, "Metal5", plate.right - 100, yb - 500, xb + 500, yb + 500)
    sheet.stack(cell, xb, yb, 3, 5)
    return {"top": (xt, yt), "bottom": (xb, yb)}


def mos_points(sheet, cell, device, ground):
    """Sources down to the ground tie at y = ground, drains and gate up as Metal3 points."""
    for strip in device.sources:
        sheet.rect(cell, "Metal1", strip.left, ground, strip.right, strip.bottom)
    middle = device.active.center().y
    rows = max(1, min(3, (device.active.height() - 400) // VIA_PITCH))
    for strip in device.drains:
        sheet.stack(cell, strip.center().x, middle, 1, 3, rows=rows)
    drains = device.drains
    track = sheet.track(cell, "Metal3", middle, drains[0].center().x - 300, drains[-1].center().x + 1500, 800)
    bar = sheet.gate_bar(cell, device, "top")
    y = bar.center().y
    # the gate bar runs on past the first strip, clear of the strips' ends, to give small devices a free point
    sheet.rect(cell, "Metal1", bar.left - 2500, bar.bottom, bar.left, bar.top)
    gates = [(x, y) for x in range(bar.left - 2300, max(bar.right - 300, bar.left - 2299), 350)]
    # drain columns start on the track over the active, so they keep clear of the gate's points
    # a column either sits on a drain's own stack or clear of every stack, to leave no notch
    strips = sorted((strip.center().x for strip in drains), key=lambda x: abs(x - device.active.center().x))
    spots = strips + list(range(drains[-1].center().x + 700, track.right - 150, 350))
    drain_points = [(x, middle) for x in spots]

    def draw_gate(x, y):
        sheet.stack(cell, x, y, 1, 3)

    return {"D": drain_points, "G": gates, "draw_gate": draw_gate}


def lower_device(sheet, cell, kind, params, nodes, x, active_y, tie_y, choices):
    """A MOS device of a lower row. Grounded nmos sources drop to the tie; other sources and well taps
    become channel pins. Returns the width it takes beyond its own."""
    drain, gate, source, bulk = nodes
    device = sheet.mos(cell, kind, params, x, active_y)
    if source == "gnd" and bulk == "gnd" and kind.startswith("nmos"):
        pins = mos_points(sheet, cell, device, tie_y + 500)
    else:
        bar_y = device.active.bottom - 600
        pins = mos_points(sheet, cell, device, bar_y)
        # the bar runs on to the left, so that the source column rises clear of the drain track
        bar = sheet.rect(cell, "Metal1", device.sources[0].left - 2500, bar_y - 150, device.sources[-1].right, bar_y + 150)
        # a via pad that half covers a source strip leaves a Metal1 notch under the 0.18 um space
        strips = [strip.center().x for strip in device.sources]
        near = list(range(device.sources[0].left - 1300, device.drains[0].center().x - 800, 350))
        far = list(range(device.sources[0].left - 1650, bar.left + 100, -350))
        spots = [(x, bar_y) for x in near + far if not any(115 < abs(x - strip) < 455 for strip in strips)]
        choices.append((source, spots, lambda x, y: sheet.stack(cell, x, y, 1, 3)))
    extra = 0
    if kind.startswith("pmos"):
        active = device.active
        # well tap on the right, since the gate bar runs on to the left
        tap = sheet.place(cell, "ntap1", {"w": "1u", "l": um(active.height() * 1e-9)}, pya.Trans(active.right + 1200, active.bottom))
        tap_box = tap.boxes("Metal1")[0]
        tap_y = active.top + 1400
        sheet.column(cell, "Metal1", tap_box.center().x, tap_box.top - 200, tap_y + 200, 400)
        sheet.track(cell, "Metal1", tap_y, tap_box.center().x - 2500, tap_box.center().x + 200, 400)
        spots = [(x, tap_y) for x in range(tap_box.center().x, tap_box.center().x - 2400, -350)]
        choices.append((bulk, spots, lambda x, y: sheet.stack(cell, x, y, 1, 3)))
        sheet.rect(cell, "NWell", device.box.left - 300, active.bottom - 1000, tap.box.right + 300, device.gate_m1.top + 600)
        extra = 2500
    if kind.endswith("HV"):
        # the gate bar and its run-on to the left stay inside the thick oxide
        oxide = device.boxes("ThickGateOx")[0]
        sheet.rect(cell, "ThickGateOx", min(oxide.left, device.gate_m1.left - 3000), oxide.bottom,
                   oxide.right, max(oxide.top, device.gate_m1.top + 500))
    choices.append((drain, pins["D"], None))
    choices.append((gate, pins["G"], pins["draw_gate"]))
    return extra


# ============================================================================
# f0/16 low-pass
# ============================================================================
# One MOS row under a channel and one row of bipolars, resistors and caps
# over it. The n half mirrors the p half about the middle.

LOWPASS_ORDER = ["XCa", "XRb", "XQf", "XRf", "XR3", "XR2", "XRl", "XQl", "XMcas"]
LOWPASS_NETS = ["inp", "inn", "lim", "tl", "vcl", "vkc", "ctl", "vbn", "kp", "kn", "xp", "xn", "n2p", "n2n", "n3p", "n3n",
                "efp", "efn", "sfp", "sfn", "outp", "outn", "bias", "vcc"]


def lowpass_groups():
    """Filter devices by row and side: a device with a p/n twin sits on the side of its first node, or of its name."""
    table = DEVICES["ssb_lowpass"]
    nets = {net for nodes, _, _ in table.values() for net in nodes}
    twin = {"p": "n", "n": "p"}
    upper = {"p": [], "n": [], "middle": []}
    lower = {"p": [], "n": [], "middle": []}
    for name, (nodes, model, _) in table.items():
        base = name.rstrip("0123456789")
        paired = base[-1] in twin and base[:-1] + twin[base[-1]] + name[len(base):] in table
        row = lower if model in MOS_KINDS else upper
        if not paired:
            row["middle"].append(name)
            continue
        first = nodes[0]
        side = first[-1] if first[-1] in twin and first[:-1] + twin[first[-1]] in nets else base[-1]
        row[side].append(name)

    def rank(name):
        stem = name.rstrip("0123456789")[:-1]
        order = LOWPASS_ORDER.index(stem) if stem in LOWPASS_ORDER else len(LOWPASS_ORDER) - 1.5
        return (order, -int(name[len(name.rstrip("0123456789")):] or 0))

    for row in (upper, lower):
        row["p"].sort(key=rank)
        row["n"].sort(key=rank)
    return upper, lower


PCELL_KINDS = {"rsil": "rsil", "cap_cmim": "cmim", "npn13G2": "npn13G2"} | MOS_KINDS


def pcell_params(model, values):
    """PCell parameters of one schematic device."""
    if model == "rsil":
        return straight(values["w"], values["l"])
    if model == "cap_cmim":
        return cap_params(values["w"], values["l"])
    if model == "npn13G2":
        return {"Nx": int(values.get("Nx", 1))}
    return {"w": values["w"], "l": values["l"], "ng": int(values["ng"])}


def draw_lowpass(sheet):
    cell = sheet.cell("ssb_lowpass")
    table = DEVICES["ssb_lowpass"]

    def params(name):
        return pcell_params(*table[name][1:])

    kinds = PCELL_KINDS

    # upper row, outer edge to middle on the p side, mirrored on the n side
    upper, lower = lowpass_groups()
    sizes = {name: sheet.size(kinds[table[name][1]], params(name)) for row in (upper, lower) for names in row.values() for name in names}
    gap = 3000
    half_width = max(sum(sizes[name].width() + gap for name in upper[side]) for side in "pn")
    middle_width = sum(sizes[name].width() + 3500 for name in upper["middle"]) + 1000
    lower_names = lower["p"] + lower["middle"] + list(reversed(lower["n"]))
    # MOS devices sit 6 um apart: a drain track, a gate bar and a source bar run on into each gap
    spacing = 6000
    lower_width = sum(sizes[name].width() + spacing + (2500 if "pmos" in table[name][1] else 0) for name in lower_names)
    width = max(2 * half_width + middle_width, lower_width) + 4000
    center = width // 2

    tie_y = 300
    active_y = 2600
    channel_bottom = active_y + max(sizes[name].height() for name in lower_names) + 2000
    nets = list(dict.fromkeys(LOWPASS_NETS + [net for nodes, _, _ in table.values() for net in nodes if net != "gnd"]))
    channel = Channel(sheet, cell, channel_bottom, [net for net in nets if net in {n for nodes, _, _ in table.values() for n in nodes} or net in PORTS["ssb_lowpass"]])
    row_y = channel.top + 1500
    points, choices = [], []

    def place(name, x0):
        kind = kinds[table[name][1]]
        box = sizes[name]
        if kind == "npn13G2":
            device = sheet.npn(cell, params(name), x0 - box.left, row_y - box.bottom)
            pins = npn_points(sheet, cell, device)
            nodes = table[name][0]
            for terminal, net in zip("CBE", nodes):
                points.append((net, pins[terminal]))
        elif kind == "rsil":
            device = sheet.res(cell, params(name), x0 - box.left, row_y - box.bottom)
            for net, point in zip(table[name][0], res_points(sheet, cell, device)):
                points.append((net, point))
        else:
            device = sheet.cap(cell, params(name), x0 - box.left, row_y + 3000 - box.bottom)
            pins = cap_points(sheet, cell, device)
            top, bottom = table[name][0][:2]
            points.append((top, pins["top"]))
            points.append((bottom, pins["bottom"]))
        return device

    x = center - middle_width // 2 - half_width + gap // 2
    for name in upper["p"]:
        place(name, x)
        x += sizes[name].width() + gap
    x = center + middle_width // 2 + half_width - gap // 2
    for name in upper["n"]:
        x -= sizes[name].width() + gap
        place(name, x + gap)
    x = center - middle_width // 2 + 1000
    for name in upper["middle"]:
        place(name, x)
        x += sizes[name].width() + 3500

    # MOS row under the channel
    x = center - lower_width // 2
    for name in lower_names:
        nodes, model, _ = table[name]
        x += lower_device(sheet, cell, kinds[model], params(name), nodes, x, active_y, tie_y, choices)
        x += sizes[name].width() + spacing
    sheet.tie(cell, 1000, tie_y, width - 1000, tie_y + 1000)
    sheet.track(cell, "Metal2", tie_y + 500, 0, width - 1000, 600)
    for x in range(2000, width - 1500, 3000):
        sheet.via(cell, x, tie_y + 500, 1)
    sheet.pin(cell, "Metal2", 300, tie_y + 500, "gnd")

    for net, (x, y) in points:
        channel.add(net, x, y)
    for net, candidates, draw in choices:
        channel.choose(net, candidates, draw)
    for net in PORTS["ssb_lowpass"]:
        if net != "gnd":
            channel.reach(net, 0)
            sheet.pin(cell, "Metal2", 300, channel.y(net), net)
    channel.draw()
    sheet.widths["ssb_lowpass"] = width
    return cell


# ============================================================================
# Gate bias and amplitude loop
# ============================================================================
# Every device of ssb_core outside the cells, filters, banks and tanks. MOS
# devices form the lower row, bipolars, resistors and caps the upper one,
# where devices on the I16 path mirror their Q16 twins about the middle.

BLOCK_MODELS = {"ssb_cell", "ssb_lowpass", "ssb_trim"}


def bias_devices():
    return {name: entry for name, entry in DEVICES["ssb_core"].items()
            if entry[1] not in BLOCK_MODELS and not name.startswith(("XCt", "XRt"))}


def bias_ports():
    """Nets of the bias block that other blocks or the core's ports also use."""
    inner = {net for entry in bias_devices().values() for net in entry[0]}
    outer = set(PORTS["ssb_core"])
    for name, (nodes, _, _) in DEVICES["ssb_core"].items():
        if name not in bias_devices():
            outer.update(nodes)
    return sorted(inner & outer, key=lambda net: (net != "gnd", net))


def draw_bias(sheet, ports):
    cell = sheet.cell("ssb_bias")
    devices = bias_devices()
    upper = [name for name, (_, model, _) in devices.items() if model in ("npn13G2", "rsil", "cap_cmim")]
    lower = [name for name, (_, model, _) in devices.items() if model in MOS_KINDS]
    unknown = set(devices) - set(upper) - set(lower)
    if unknown:
        raise RuntimeError(f"no drawing for {sorted(unknown)}")

    def params(name):
        return pcell_params(*devices[name][1:])

    kinds = PCELL_KINDS
    sizes = {name: sheet.size(kinds[devices[name][1]], params(name)) for name in upper + lower}
    gap = 3000
    well = 2500

    # I and Q devices mirror about the middle of the upper row, the others sit between them
    def path(name):
        tagged = [net[0] for net in devices[name][0] if net.startswith(("i16", "q16"))]
        return tagged[-1] if tagged else None

    i_side = [name for name in upper if path(name) == "i"]
    q_side = [name for name in upper if path(name) == "q"]
    twins = len(i_side) == len(q_side) and all(devices[a][1:] == devices[b][1:] for a, b in zip(i_side, q_side))
    if not twins:
        i_side, q_side = [], []
    middle = [name for name in upper if name not in i_side + q_side]
    half = sum(sizes[name].width() + gap for name in i_side)
    middle_width = sum(sizes[name].width() + gap for name in middle)
    width = max(2 * half + middle_width,
                sum(sizes[name].width() + 2 * gap + (well if "pmos" in devices[name][1] else 0) for name in lower)) + 6000
    center = width // 2

    # channel: each I net beside its Q twin, with a quiet net spanning the block between pairs
    nets = list(dict.fromkeys(net for name in upper + lower for net in devices[name][0][:4]))
    nets += [net for net in ports if net not in nets]
    pairs = [(net, "q16" + net[3:]) for net in nets if net.startswith("i16") and "q16" + net[3:] in nets]
    quiet = [net for net in SHIELDS if net in nets]
    order = []
    for pair in pairs:
        order += ([quiet.pop(0)] if quiet else []) + list(pair)
    order += quiet + [net for net in nets if net not in order]
    channel_bottom = 12000
    channel = Channel(sheet, cell, channel_bottom, order)
    row_y = channel.top + 1500
    points, choices = [], []

    # upper row
    places = {}
    x = center - middle_width // 2 + gap // 2
    for name in middle:
        places[name] = x
        x += sizes[name].width() + gap
    x = center - middle_width // 2 - gap // 2
    for name in i_side:
        x -= sizes[name].width()
        places[name] = x
        x -= gap
    x = center + middle_width // 2 + gap // 2
    for name in q_side:
        places[name] = x
        x += sizes[name].width() + gap
    for name in upper:
        x = places[name]
        nodes, model, _ = devices[name]
        box = sizes[name]
        if model == "npn13G2":
            device = sheet.npn(cell, params(name), x - box.left, row_y - box.bottom)
            pins = npn_points(sheet, cell, device)
            points += [(net, pins[terminal]) for terminal, net in zip("CBE", nodes)]
        elif model == "rsil":
            device = sheet.res(cell, params(name), x - box.left, row_y - box.bottom)
            points += list(zip(nodes, res_points(sheet, cell, device)))
        else:
            device = sheet.cap(cell, params(name), x - box.left, row_y + 3000 - box.bottom)
            pins = cap_points(sheet, cell, device)
            points += [(nodes[0], pins["top"]), (nodes[1], pins["bottom"])]

    # lower row
    tie_y = 300
    active_y = 2600
    x = 3000
    for name in lower:
        nodes, model, _ = devices[name]
        x += lower_device(sheet, cell, kinds[model], params(name), nodes, x, active_y, tie_y, choices)
        x += sizes[name].width() + 2 * gap
    sheet.tie(cell, 1000, tie_y, width - 1000, tie_y + 1000)
    sheet.track(cell, "Metal2", tie_y + 500, 0, width, 600)
    for x in range(2000, width - 1500, 3000):
        sheet.via(cell, x, tie_y + 500, 1)
    sheet.stack(cell, 1500, tie_y + 500, 2, 3)
    points.append(("gnd", (1500, tie_y + 500)))

    for net, (x, y) in points:
        channel.add(net, x, y)
    for net, candidates, draw in choices:
        channel.choose(net, candidates, draw)
    left, right = bus_nets()
    for net in ports:
        if net in left or net in SHIELDS:
            channel.reach(net, 0)
        if net in right or net in SHIELDS:
            channel.reach(net, width)
        sheet.pins.setdefault("ssb_bias", {})[net] = ("Metal2", channel.y(net), 0)
    channel.draw()
    sheet.widths["ssb_bias"] = width
    return cell


# ============================================================================
# Wiring of the core
# ============================================================================
# Blocks bring their ports out on horizontal Metal2 or Metal3 tracks. The
# core joins them with vertical Metal4 buses beside the blocks and Metal5
# runs across them.

LEVEL = {"Metal1": 1, "Metal2": 2, "Metal3": 3, "Metal4": 4, "Metal5": 5}


class Buses:
    def __init__(self, sheet, cell, places, width=600):
        self.sheet, self.cell, self.places, self.width = sheet, cell, places, width
        self.reach = {}

    def tap(self, net, layer, y, edge):
        """Run a track on its own layer from a block's edge to the bus, and climb to Metal4."""
        x = self.places[net]
        track = 400 if layer == "Metal2" else 600
        self.sheet.track(self.cell, layer, y, min(edge, x), max(edge, x), track)
        self.sheet.stack(self.cell, x, y, LEVEL[layer], 4)
        self.touch(net, y)

    def cross(self, net, y, other):
        """A Metal5 run from this bus to another one at the same height."""
        x0, x1 = self.places[net], other.places[net]
        self.sheet.track(self.cell, "Metal5", y, min(x0, x1) - 300, max(x0, x1) + 300, 600)
        self.sheet.via(self.cell, x0, y, 4)
        self.sheet.via(self.cell, x1, y, 4)
        self.touch(net, y)
        other.touch(net, y)

    def touch(self, net, y):
        low, high = self.reach.get(net, (y, y))
        self.reach[net] = (min(low, y), max(high, y))

    def draw(self):
        for net, (low, high) in self.reach.items():
            self.sheet.column(self.cell, "Metal4", self.places[net], low - 400, high + 400, self.width)


SHIELDS = ("gnd", "vcc", "vbn", "lpb", "ctl")


def interleave(signals, quiet):
    """Signal pairs with a quiet net after each, to keep LO and f0/16 lines apart."""
    order, quiet = [], [net for net in SHIELDS if net in quiet] + [net for net in quiet if net not in SHIELDS]
    for n in range(0, len(signals), 2):
        order += signals[n:n + 2]
        if quiet:
            order.append(quiet.pop(0))
    return order + quiet


def bus_offsets(nets, lo_nets, pitch=1500, lo_pitch=6000):
    """Bus positions from the block's edge, with LO buses kept wide of every neighbour."""
    offsets, x = [], 0
    for n, net in enumerate(nets):
        if n:
            x += lo_pitch if net in lo_nets or nets[n - 1] in lo_nets else pitch
        offsets.append((net, x))
    return offsets


def bus_nets():
    """Left and right bus orders. Signals come in the same roles on both sides, so that the I and Q
    paths see mirror-image wiring; each side also carries the quiet nets its blocks use."""
    cells = {name: dict(zip(PORTS["ssb_cell"], nodes)) for name, (nodes, model, _) in DEVICES["ssb_core"].items() if model == "ssb_cell"}
    filters = {name: dict(zip(PORTS["ssb_lowpass"], nodes)) for name, (nodes, model, _) in DEVICES["ssb_core"].items() if model == "ssb_lowpass"}

    def side(upper, lower, lowpass, extra):
        roles = [cells[upper]["lop"], cells[upper]["lon"], cells[lower]["lop"], cells[lower]["lon"],
                 cells[upper]["inp"], cells[upper]["inn"], filters[lowpass]["outp"], filters[lowpass]["outn"]]
        used = [cells[name][port] for name in (upper, lower) for port in ("sela", "selb", "vbn", "gnd")]
        used += [net for port, net in filters[lowpass].items() if port not in ("inp", "inn", "outp", "outn")] + extra
        quiet = list(dict.fromkeys(net for net in list(SHIELDS) + used if net not in roles))
        return interleave(roles, quiet)

    return (side("XCii", "XCqi", "XFi", ["vcc", "gnd"] + PORTS["ssb_trim"][1:-1]),
            side("XCiq", "XCqq", "XFq", []))


def draw_core(sheet, ssb_cell, tank, lowpass, bias):
    core = sheet.cell("ssb_core")
    pins = sheet.pins["ssb_cell"]
    box = ssb_cell.bbox()
    width, height = box.right, box.top

    # four Gilbert cells: each mixer's two cells mirror about x = width,
    # and the Q mixer mirrors the I mixer about y = 0
    cells = {
        "XCii": pya.Trans(0, 0),
        "XCiq": pya.Trans(2 * width, 0) * pya.Trans.M90,
        "XCqi": pya.Trans.M0,
        "XCqq": pya.Trans(2 * width, 0) * pya.Trans.R180,
    }
    for trans in cells.values():
        core.insert(pya.CellInstArray(ssb_cell.cell_index(), trans))
    sheet.rect(core, "Metal2", 0, -400, 2 * width, 400)

    hookup = {name: dict(zip(PORTS["ssb_cell"], nodes)) for name, (nodes, _, _) in DEVICES["ssb_core"].items() if name in cells}
    filters = {name: dict(zip(PORTS["ssb_lowpass"], nodes)) for name, (nodes, model, _) in DEVICES["ssb_core"].items() if model == "ssb_lowpass"}

    # rows under the Q tank
    tank_y = height + 3000
    row_top = -(tank_y + tank.bbox().top + 6000)
    bias_box, filter_box = bias.bbox(), lowpass.bbox()
    bias_width, filter_width = sheet.widths["ssb_bias"], sheet.widths["ssb_lowpass"]
    bias_x = width - bias_width // 2
    # the filters side by side under the bias block, mirrored about the core's axis
    filter_gap = 4000
    filter_x = width - filter_gap // 2 - filter_width
    left_edge = min(0, bias_x + bias_box.left, filter_x + filter_box.left) - 1000
    right_edge = max(2 * width, bias_x + bias_box.right, 2 * width - filter_x - filter_box.left) + 1000

    left_nets, right_nets = bus_nets()
    lo_nets = {hookup[name][port] for name in cells for port in ("lop", "lon")}
    left = Buses(sheet, core, {net: left_edge - 1000 - offset for net, offset in bus_offsets(left_nets, lo_nets)})
    right = Buses(sheet, core, {net: right_edge + 1000 + offset for net, offset in bus_offsets(right_nets, lo_nets)})
    for name, trans in cells.items():
        side, edge = (left, 0) if trans.disp.x == 0 else (right, 2 * width)
        sign = -1 if name.startswith("XCq") else 1
        for port, net in hookup[name].items():
            if port in ("outp", "outn") or net not in side.places:
                continue
            layer, y, _ = pins[port]
            side.tap(net, layer, sign * y, edge)

    # tanks above the I mixer and below the Q mixer
    collectors = {net: xs + [2 * width - x for x in xs] for net, xs in sheet.pins["ssb_cell_collectors"].items()}
    tank_pins = sheet.pins["ssb_tank"]
    for sign in (1, -1):
        trans = pya.Trans(0, sign * tank_y) * (pya.Trans.M0 if sign < 0 else pya.Trans.R0)
        core.insert(pya.CellInstArray(tank.cell_index(), trans))
        for side, port in (("p", "outp"), ("n", "outn")):
            x, y = sheet.pins["ssb_tank_nodes"][side]
            track_y = pins[port][1]
            # land on the collector column of the same net where they would nearly touch
            near = sorted((other for other in collectors[port] if abs(other - x) < 3000), key=lambda other: abs(other - x))
            column_x = near[0] if near else x
            sheet.column(core, "Metal4", column_x, sign * (track_y - 300), sign * (tank_y + y + 300), 1000)
            sheet.track(core, "Metal4", sign * (tank_y + y), min(x, column_x) - 500, max(x, column_x) + 500, 1000)
            if not near:
                sheet.via(core, x, sign * track_y, 3, columns=2)
                start = min(collectors[port]) - 1000
                if x < start:
                    sheet.track(core, "Metal3", sign * track_y, x - 700, start + 1000, 600)
        for net, (layer, y, x) in tank_pins.items():
            left.tap(net, layer, sign * (tank_y + y), x)

    # bias block and filters, turned over so that their channels face the mixers
    bias_y = row_top + bias_box.bottom
    core.insert(pya.CellInstArray(bias.cell_index(), pya.Trans(bias_x, bias_y) * pya.Trans.M0))
    for net, (layer, y, _) in sheet.pins["ssb_bias"].items():
        if net in left.places:
            left.tap(net, layer, bias_y - y, bias_x)
        if net in right.places:
            right.tap(net, layer, bias_y - y, bias_x + bias_width)
    filter_y = bias_y - bias_box.top - 4000 + filter_box.bottom
    labels = []
    for name, trans in (("XFi", pya.Trans(filter_x, filter_y) * pya.Trans.M0),
                        ("XFq", pya.Trans(2 * width - filter_x, filter_y) * pya.Trans.R180)):
        core.insert(pya.CellInstArray(lowpass.cell_index(), trans))
        side = left if trans.disp.x == filter_x else right
        edge = trans * pya.Point(0, 0)
        for port, net in filters[name].items():
            layer, y, _ = sheet.pins["ssb_lowpass"][port]
            if net in side.places:
                side.tap(net, layer, filter_y - y, edge.x)
            else:
                labels.append((layer, edge.x + (-300 if side is right else 300), filter_y - y, net))

    # LO runs across the block, placed so that turning the core half a turn maps I onto Q
    # The runs of one pair lie 7.5 um apart, because at 1.5 um the 720 um
    # runs put 65 fF between i2p and i2n and cut the LO at the quad bases.
    lo = [hookup["XCii"]["lop"], hookup["XCii"]["lon"], hookup["XCqi"]["lop"], hookup["XCqi"]["lon"]]
    for net, y in zip(lo, [-4500, -12000, 4500, 12000]):
        left.cross(net, y, right)

    # quiet buses run the full height on both sides, as shields of even length
    reaches = list(left.reach.values()) + list(right.reach.values())
    full = (min(low for low, _ in reaches), max(high for _, high in reaches))
    for buses in (left, right):
        for net in buses.places:
            if net in SHIELDS and net in buses.reach:
                buses.reach[net] = full
    left.draw()
    right.draw()

    # core ports
    ports = PORTS["ssb_core"]
    for buses in (left, right):
        for net, x in buses.places.items():
            if net in ports and net in buses.reach:
                sheet.pin(core, "Metal4", x, buses.reach[net][1], net)
    for layer, x, y, net in labels:
        if net in ports:
            sheet.pin(core, layer, x, y, net)
    for name, sign in (("XCii", 1), ("XCqi", -1)):
        for port in ("outp", "outn"):
            layer, y, _ = pins[port]
            sheet.pin(core, layer, width, sign * y, hookup[name][port])
    return core


# ============================================================================
# Main
# ============================================================================

out = globals().get("out") or "build/gds/ssb_core.gds"
sheet = Sheet()
ssb_cell = draw_cell(sheet)
tank = draw_tank(sheet, ssb_cell.bbox().right)
lowpass = draw_lowpass(sheet)
bias = draw_bias(sheet, bias_ports())
ssb_core = draw_core(sheet, ssb_cell, tank, lowpass, bias)

# the core, and the cell and filter alone for checks of their own
sheet.save(out, ssb_core)
sheet.save(os.path.join(os.path.dirname(out), "ssb_cell.gds"), ssb_cell)
sheet.save(os.path.join(os.path.dirname(out), "ssb_lowpass.gds"), lowpass)
