#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py   Model and trim benches on the block runs
# ----------------------------------------------------------------------------
"""Usage: model_bench.py model|trim

Runs in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

model: two runs with one f0/2 bus each and the output path run give the
model its tank, cell, filter and output path parameters, the comparison
run gives the transistors' tanks with both buses running, and the model is
run on the same schedule and compared at the tanks. Prints the sideband
rejection of both and their difference (sbr_error_db).

trim: the cells and output path runs at 27 C for the corner's process, and
the model's search over codes 0 to 7 at the pins, with the cells' own f0/2
drive. Prints the chosen code, the amplitudes at codes 0 and 7, and
table_error against circuit/trim_table.spice.
"""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import lomeas  # noqa: E402
import modelfit  # noqa: E402
from lomeas import MeasureError  # noqa: E402

MODEL_SOURCES = ["model/orphase_model.sv", "model/model_tb.sv", "rtl/chan_retimer.sv"]
SEARCH_SOURCES = ["model/orphase_model.sv", "model/trim_search.sv", "rtl/chan_retimer.sv"]

# f0/2 drive of the cells run, peak differential (core_fixture.spice)
LO_AMPLITUDE = 0.25


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VLOGIC")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    try:
        models = sorted(name for name in os.listdir(osdi) if name.endswith(".osdi"))
    except OSError as error:
        raise MeasureError(f"{osdi}: {error.strerror}") from error
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        for name in models:
            handle.write(f"osdi {os.path.join(osdi, name)}\n")


def run_deck(folder, name, lines):
    """Write NAME.sp, run ngspice on it in the folder, return its CPU seconds."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n.end\n")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"ngspice {name}.sp exited with {result.returncode}")
    if re.search(r"^\s*Error\b", text, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"ngspice {name}.sp reported an error (see {name}.log)")
    # ngspice prints the analysis time so far at each rusage
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"ngspice {name}.sp gave no analysis time")
    return float(found[-1])


def core_deck(env, title, schedule, temperature=None):
    lines = [title,
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    if temperature is not None:
        lines.append(f".temp {temperature}")
    lines += [f".include {ROOT}/circuit/trim_table.spice",
              f".include {ROOT}/benches/model/core_fixture.spice",
              f".include {ROOT}/benches/model/{schedule}.spice",
              ".csparam trim_code = {trim_code}"]
    return lines


def ac_control(vlogic):
    """Tank sweeps at every code, then the f0/16 path in both sequences."""
    lines = [".control",
             "echo \"$&trim_code\" > trim_code.txt",
             "alter @iafip[acmag] = 0", "alter @iafin[acmag] = 0",
             "alter @iafqp[acmag] = 0", "alter @iafqn[acmag] = 0"]
    for code in range(8):
        bits = [code & 1, (code >> 1) & 1, (code >> 2) & 1]
        lines += [f"alter vtrim{k} dc = {vlogic * bit}" for k, bit in enumerate(bits)]
        lines += ["ac lin 81 3e9 5e9",
                  "let zi = v(tip) - v(tin)",
                  "let zq = v(tqp) - v(tqn)",
                  f"wrdata tank_{code}.txt zi zq"]
    lines += ["alter @iati[acmag] = 0", "alter @iatq[acmag] = 0",
              "alter @iafip[acmag] = 0.5", "alter @iafin[acmag] = 0.5",
              "alter @iafqp[acmag] = 0.5", "alter @iafqn[acmag] = 0.5",
              "ac dec 40 100e6 10e9",
              "let hp = v(xcore.i16fp) - v(xcore.i16fn)",
              "wrdata filter_positive.txt hp",
              "alter @iafqp[acphase] = 90", "alter @iafqn[acphase] = -90",
              "ac dec 40 100e6 10e9",
              "let hn = v(xcore.i16fp) - v(xcore.i16fn)",
              "wrdata filter_negative.txt hn",
              "rusage time",
              ".endc"]
    return lines


def ac_results(folder):
    """Tank sweeps at every code, the f0/16 path sweeps, and the run's trim code."""
    sweeps = {}
    for k in range(8):
        frequency, columns = modelfit.read_ac(os.path.join(folder, f"tank_{k}.txt"), ("zi", "zq"))
        sweeps[k] = (frequency, columns["zi"], columns["zq"])
    frequency, positive = modelfit.read_ac(os.path.join(folder, "filter_positive.txt"), ("hp",))
    other, negative = modelfit.read_ac(os.path.join(folder, "filter_negative.txt"), ("hn",))
    if len(other) != len(frequency):
        raise MeasureError("filter sweeps differ")
    code = read_code(os.path.join(folder, "trim_code.txt"))
    return sweeps, (frequency, positive["hp"], negative["hn"]), code


def outpath_run(env, folder, temperature):
    """Gain and DC transfer of both paths, and the CPU time."""
    lines = ["Orphase model: output path",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    if temperature is not None:
        lines.append(f".temp {temperature}")
    lines += [f".include {ROOT}/benches/rx_quad.spice",
              f".include {ROOT}/benches/model/outpath.spice"]
    cpu = run_deck(folder, "outpath", lines)
    tank_ac = modelfit.read_ac(os.path.join(folder, "outpath_tank_ac.txt"), ("gain",))
    direct_ac = modelfit.read_ac(os.path.join(folder, "outpath_direct_ac.txt"), ("gain",))
    tank_dc = modelfit.read_sweep(os.path.join(folder, "outpath_tank_dc.txt"), "out")
    direct_dc = modelfit.read_sweep(os.path.join(folder, "outpath_direct_dc.txt"), "out")
    return ((tank_ac[0], tank_ac[1]["gain"]), tank_dc, (direct_ac[0], direct_ac[1]["gain"]),
            direct_dc, cpu)


def output_path(env, folder, temperature, values):
    """Add the output path's parameters; return the CPU time of its run."""
    tank_ac, tank_dc, direct_ac, direct_dc, cpu = outpath_run(env, folder, temperature)
    values.update(modelfit.output_parameters(tank_ac, tank_dc, direct_ac, direct_dc, LO_AMPLITUDE))
    return cpu


def cells_run(env, folder, temperature=None):
    """Parameters from the cells run (one bus at a time, then both) and the
    output path run; returns (values, trim code, CPU seconds)."""
    vlogic = float(env["SIGNOFF_VLOGIC"])
    lines = core_deck(env, "Orphase model: one LO bus at a time", "cells", temperature)
    cpu = run_deck(folder, "cells", lines + ac_control(vlogic))

    table = lomeas.read_table(os.path.join(folder, "cells.txt"))
    windows = [(name, start) for kind, name, start in
               lomeas.read_marks(os.path.join(folder, "cells_marks.txt")) if kind == "window"]
    sweeps, filter_sweep, code = ac_results(folder)
    voltages = modelfit.cell_voltages(table, windows)
    corrections = modelfit.carrier_corrections(table, windows, voltages)
    values = modelfit.core_parameters(voltages, corrections, sweeps, code, filter_sweep)
    cpu += output_path(env, folder, temperature, values)
    return values, code, cpu


def bus_runs(env, folder):
    """Parameters from the two bus runs on the comparison schedule and the
    output path run; returns (values, trim code, CPU seconds)."""
    vlogic = float(env["SIGNOFF_VLOGIC"])
    cpu = 0.0
    tables = {}
    for bus in ("i2", "q2"):
        lines = core_deck(env, f"Orphase model: the {bus} bus alone", f"bus_{bus}")
        if bus == "i2":
            lines += ac_control(vlogic)
        cpu += run_deck(folder, f"bus_{bus}", lines)
        tables[bus] = lomeas.read_table(os.path.join(folder, f"bus_{bus}.txt"))
    sweeps, filter_sweep, code = ac_results(folder)
    voltages = modelfit.bus_voltages(tables)
    values = modelfit.core_parameters(voltages, None, sweeps, code, filter_sweep)
    cpu += output_path(env, folder, None, values)
    return values, code, cpu


def read_code(path):
    try:
        with open(path) as handle:
            text = handle.read().split()
        code = float(text[0])
    except (OSError, IndexError, ValueError) as error:
        raise MeasureError(f"{path}: no trim code") from error
    if code != int(code) or not 0 <= code <= 7:
        raise MeasureError(f"{path}: trim code {code} out of range")
    return int(code)


def compile_model(folder, sources, top, parameters):
    binary = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-o", binary]
    for name, value in parameters.items():
        command.append(f"-P{top}.{name}=\"{value}\"")
    command += [os.path.join(ROOT, source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog: {result.stderr.strip()}")
    return binary


def run_model(folder, binary, arguments):
    result = subprocess.run(["vvp", "-n", binary] + arguments, cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise MeasureError(f"vvp: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


# ----------------------------------------------------------------------------
# Sideband rejection
# ----------------------------------------------------------------------------

WINDOWS = modelfit.COMPARE_WINDOWS


def images(table, outputs):
    """Image in dBc of each channel and output."""
    time = lomeas.column(table, "time")
    found = {}
    for channel, start in WINDOWS:
        for output in outputs:
            spectrum = lomeas.Spectrum(time, lomeas.column(table, output), start)
            carrier = spectrum.magnitude(lomeas.CARRIER[channel])
            found[(channel, output)] = lomeas.dbc(
                spectrum.magnitude(lomeas.image_frequency(channel)), carrier)
    return found


def model_bench(env):
    folder = env["SIGNOFF_DIR"]
    spiceinit(folder)
    values, code, cpu_cells = bus_runs(env, folder)
    parameters = os.path.join(folder, "model_params.txt")
    modelfit.write_parameters(parameters, values)

    # transistors
    lines = core_deck(env, "Orphase model: comparison run", "compare")
    cpu_compare = run_deck(folder, "compare", lines)
    transistors = images(lomeas.read_table(os.path.join(folder, "compare.txt")), ("tank_i", "tank_q"))

    # model, at the tanks
    binary = compile_model(folder, MODEL_SOURCES, "model_tb", {"PARAMS": parameters, "VIEW": "tank"})
    run_model(folder, binary, [f"+out={os.path.join(folder, 'model.txt')}", f"+trim={code}"])
    model = images(lomeas.read_table(os.path.join(folder, "model.txt")), ("lo_i", "lo_q"))

    figures = {}
    for channel, _ in WINDOWS:
        for tank, output in (("tank_i", "lo_i"), ("tank_q", "lo_q")):
            figures[f"{channel}_{tank}_image_dbc"] = transistors[(channel, tank)]
            figures[f"{channel}_{tank}_model_image_dbc"] = model[(channel, output)]
    worst_transistors = max(transistors.values())
    worst_model = max(model.values())
    figures["image_dbc"] = worst_transistors
    figures["model_image_dbc"] = worst_model
    figures["sbr_error_db"] = abs(worst_model - worst_transistors)
    figures["trim_code"] = code
    figures["cpu_s"] = cpu_cells + cpu_compare
    return figures


SEARCH_FIGURES = ("search_code", "search_balance_db", "code0_ch1_mvppd", "code0_ch3_mvppd",
                  "code7_ch1_mvppd", "code7_ch3_mvppd")


def trim_bench(env):
    """The model's code search at 27 C for the corner's process, against the table."""
    folder = env["SIGNOFF_DIR"]
    spiceinit(folder)
    values, table_code, cpu = cells_run(env, folder, temperature=27)
    parameters = os.path.join(folder, "model_params.txt")
    modelfit.write_parameters(parameters, values)

    binary = compile_model(folder, SEARCH_SOURCES, "trim_search", {"PARAMS": parameters})
    output = run_model(folder, binary, [])
    with open(os.path.join(folder, "search.log"), "w") as handle:
        handle.write(output)
    figures = {}
    for name in SEARCH_FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
        try:
            figures[name] = float(found[-1])
        except (IndexError, ValueError) as error:
            raise MeasureError(f"the search printed no {name}") from error
    figures["code"] = figures.pop("search_code")
    figures["table_code"] = table_code
    figures["table_error"] = abs(figures["code"] - table_code)
    figures["cpu_s"] = cpu
    return figures


BENCHES = {"model": model_bench, "trim": trim_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](environment())
    except MeasureError as error:
        print(f"model_bench.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
