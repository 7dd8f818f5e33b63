#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py   datasheet plots from the datasheet and model runs
# ============================================================================

import argparse
import csv
import json
import math
import pathlib
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import linearity
from model.linearity import LinearityError, compression_point
from model.noise import NoiseParameters
from model import runs
from model.runs import read_complete

ROOT        = pathlib.Path(__file__).resolve().parent.parent
RUNS        = ROOT / "build" / "signoff" / "cicada_datasheet" / "spec"
MODEL       = ROOT / "build" / "signoff" / "cicada" / "spec" / "model_noise" / "tt" / "model.json"
SIGNOFF_VALUES = ROOT / "build" / "signoff" / "cicada" / "spec" / "values.csv"
LINEARITY   = ROOT / "build" / "signoff" / "cicada_linearity" / "spec"
COMPRESSION = [("high gain", LINEARITY / "compression_hg" / "tt" / "compression.csv"),
               ("low gain",  LINEARITY / "compression_lg" / "tt" / "compression.csv"),
               ("wake-up",   LINEARITY / "compression_wu" / "tt" / "compression.csv")]
PLOTS       = ROOT / "doc" / "plots"
SHEET       = ROOT / "doc" / "datasheet.rst"

CORNERS   = ("tt", "ss_hot", "ss_cold", "ff_cold")
MODES     = (("hg", "high gain"), ("lg", "low gain"))
COLORS    = {"high gain": "tab:blue", "low gain": "tab:orange", "wake-up": "tab:green"}

# The datasheet runs the benches again with wu_level set for wake-up, and
# signoff names each such run's folder after the corner and the parameter.
WAKE_UP    = "wu_level_1"
WAKE_WHERE = "wu_level=1"
DATASHEET = "signoff run datasheet/cicada_datasheet.toml"
SIGNOFF   = "signoff run signoff/cicada.toml"
PLANE     = "RFIN pin, pad included"
DPI       = 80

# The netlist of the macro that the runs simulated, for the titles
MACRO = {"netlist": "extracted"}


class InputError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_table(path, names):
    """Columns of an ngspice wrdata file whose header line holds NAMES."""
    try:
        return linearity.read_table(path, names)
    except LinearityError as error:
        raise InputError(str(error)) from None


def read_compression(path):
    """Input power and gain from a compression.csv of make linearity."""
    path = pathlib.Path(path)
    text = read_complete(path, InputError)
    reader = csv.reader(text.splitlines())
    if next(reader, None) != ["pin_dbm", "gain_db"]:
        raise InputError(f"{path}: header is not pin_dbm,gain_db")
    pin, gain = [], []
    for number, row in enumerate(reader, 2):
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise InputError(f"{path}:{number}: not a number in {','.join(row)}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}:{number}: expected two finite numbers")
        pin.append(values[0])
        gain.append(values[1])
    if len(pin) < 3:
        raise InputError(f"{path}: fewer than three points")
    if np.any(np.diff(pin) <= 0):
        raise InputError(f"{path}: pin_dbm does not rise")
    return np.array(pin), np.array(gain)


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _pair(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise InputError(f"{where} is not a pair [re, im]: {value!r}")
    return complex(_number(value[0], where), _number(value[1], where))


def read_model(path, state=None):
    """Noise parameters and the board's image of 50 ohm from model.json, in a state of its own if named."""
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    try:
        noise = data[state]["noise"] if state else data["noise"]
        model = {
            "corner":       str(data["corner"]),
            "state":        "wake-up" if state == "wake_up" else "high gain",
            "frequency_hz": _number(data["frequency_hz"], "frequency_hz"),
            "z0_ohm":       _number(data["z0_ohm"], "z0_ohm"),
            "plane":        str(data["plane"]),
            "fmin_db":      _number(noise["fmin_db"], "noise.fmin_db"),
            "rn_ohm":       _number(noise["rn_ohm"], "noise.rn_ohm"),
            "yopt_s":       _pair(noise["yopt_s"], "noise.yopt_s"),
            "gamma_opt":    _number(noise["gamma_opt_mag"], "noise.gamma_opt_mag")
                            * np.exp(1j * np.radians(_number(noise["gamma_opt_deg"], "noise.gamma_opt_deg"))),
            "residual_db":  _number(noise["residual_db"], "noise.residual_db"),
            "board_ohm":    _pair(data["board_source_impedance_ohm"], "board_source_impedance_ohm"),
            "ring":         [(complex(_number(point["r_ohm"], "ring r_ohm"), _number(point["x_ohm"], "ring x_ohm")),
                              _number(point["nf_db"], "ring nf_db")) for point in noise["ring"]],
        }
    except (KeyError, TypeError) as error:
        raise InputError(f"{path}: missing or malformed field {error}") from None
    if model["plane"] != PLANE:
        raise InputError(f"{path}: plane is {model['plane']!r}, not {PLANE!r}")
    if not model["ring"]:
        raise InputError(f"{path}: the ring holds no point")
    if model["rn_ohm"] <= 0 or model["z0_ohm"] <= 0:
        raise InputError(f"{path}: rn_ohm and z0_ohm must be positive")

    # Yopt and Gamma_opt are written separately, so they must agree.
    gamma = reflection(1 / model["yopt_s"], model["z0_ohm"])
    if abs(gamma - model["gamma_opt"]) > 0.01:
        raise InputError(f"{path}: yopt_s gives Gamma {abs(gamma):.3f} at {np.degrees(np.angle(gamma)):.1f} deg, "
                         f"not gamma_opt {abs(model['gamma_opt']):.3f} at "
                         f"{np.degrees(np.angle(model['gamma_opt'])):.1f} deg")
    return model


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def reflection(impedance, z0=50.0):
    return (impedance - z0) / (impedance + z0)


def impedance(gamma, z0=50.0):
    return z0 * (1 + gamma) / (1 - gamma)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def save(figure, name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def state_runs(runs, bench, name):
    """(state, corner, path) of each state's run of a bench; wake-up is HG high with WU high."""
    for tag, mode in MODES:
        for corner in CORNERS:
            yield mode, corner, runs / bench / corner / name.format(tag=tag)
    for corner in CORNERS:
        yield "wake-up", corner, runs / bench / f"{corner}_{WAKE_UP}" / name.format(tag="hg")


def style(state, corner):
    return dict(linewidth=1.8 if corner == "tt" else 0.8, color=COLORS[state],
                alpha=1.0 if corner == "tt" else 0.5, label=state if corner == "tt" else None)


def plot_gain_s11(runs, folder):
    figure, (gain_axis, s11_axis) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for state, corner, path in state_runs(runs, "sweep", "sweep_{tag}.dat"):
        table = read_table(path, ("frequency", "gain", "s11"))
        gain_axis.plot(table["frequency"] / 1e9, table["gain"], **style(state, corner))
        s11_axis.plot(table["frequency"] / 1e9, table["s11"], **style(state, corner))
    for axis in (gain_axis, s11_axis):
        axis.axvspan(2.40, 2.48, color="0.9")
        axis.grid(True, linewidth=0.3)
    gain_axis.set_ylabel("gain, 2 v(mixer gate)/v(emf) (dB)")
    s11_axis.set_ylabel("S11 (dB)")
    s11_axis.set_xlabel("frequency (GHz)")
    gain_axis.legend(loc="lower center")
    gain_axis.set_title(f"Gain and S11, {MACRO['netlist']} macro, bench sweep\n"
                        f"{DATASHEET}, tt bold, ss_hot, ss_cold and ff_cold thin", fontsize=9)
    figure.tight_layout()
    save(figure, "datasheet_gain_s11.png", folder)


def plot_nf_frequency(runs, folder):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for state, corner, path in state_runs(runs, "noise_sweep", "noise_{tag}.dat"):
        table = read_table(path, ("frequency", "nf"))
        axis.plot(table["frequency"] / 1e9, table["nf"], **style(state, corner))
    axis.axvspan(2.40, 2.48, color="0.9")
    axis.grid(True, linewidth=0.3)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF at 50 ohm, T0 = 290 K (dB)")
    axis.legend()
    axis.set_title(f"Noise figure, {MACRO['netlist']} macro, bench noise_sweep\n"
                   f"{DATASHEET}, tt bold, ss_hot, ss_cold and ff_cold thin", fontsize=9)
    figure.tight_layout()
    save(figure, "datasheet_nf.png", folder)


# The grid lines are drawn without antialiasing, which halves the size of the PNG.
def smith_grid(axis):
    angle = np.linspace(0, 2 * np.pi, 361)
    axis.plot(np.cos(angle), np.sin(angle), color="0.3", linewidth=0.8)
    axis.plot([-1, 1], [0, 0], color="0.6", linewidth=0.4)
    for resistance in (0.2, 0.5, 1, 2):
        gamma = reflection(resistance + 1j * np.tan(np.linspace(-1.5699, 1.5699, 721)), 1)
        axis.plot(gamma.real, gamma.imag, color="0.88", linewidth=0.5, antialiased=False)
    for reactance in (0.2, 0.5, 1, 2):
        for sign in (1, -1):
            gamma = reflection(np.geomspace(1e-3, 1e3, 721) + 1j * sign * reactance, 1)
            axis.plot(gamma.real, gamma.imag, color="0.88", linewidth=0.5, antialiased=False)
    axis.set_xlim(-1.05, 1.05)
    axis.set_ylim(-1.05, 1.05)
    axis.set_aspect("equal")
    axis.axis("off")


def fitted(model):
    return NoiseParameters(fmin=10 ** (model["fmin_db"] / 10), rn=model["rn_ohm"],
                           yopt=complex(model["yopt_s"]))


def plot_nf_smith(model, folder, name="datasheet_nf_smith.png"):
    figure, axis = plt.subplots(figsize=(4.8, 5.6))
    smith_grid(axis)

    z0 = model["z0_ohm"]
    grid = np.linspace(-0.999, 0.999, 401)
    gamma = grid[None, :] + 1j * grid[:, None]
    gamma[np.abs(gamma) >= 0.999] = np.nan
    parameters = fitted(model)
    with np.errstate(invalid="ignore"):
        nf = parameters.figure_db(impedance(gamma, z0))
    levels = model["fmin_db"] + np.array([0.25, 0.5, 1, 2, 3, 5])
    contours = axis.contour(grid, grid, nf, levels=levels, colors="tab:blue", linewidths=0.8)
    axis.clabel(contours, fmt="%.2f dB", fontsize=7)

    optimum = model["gamma_opt"]
    axis.plot(optimum.real, optimum.imag, "x", color="tab:red", markersize=9,
              label=f"Gamma_opt {abs(optimum):.2f} at {np.degrees(np.angle(optimum)):.0f} deg, "
                    f"Fmin {model['fmin_db']:.2f} dB")
    ring = np.array([reflection(source, z0) for source, _ in model["ring"]])
    axis.plot(ring.real, ring.imag, "o", color="tab:green", markersize=4, label="ring points of the fit")
    board = reflection(model["board_ohm"], z0)
    board_nf = parameters.figure_db(model["board_ohm"])
    axis.plot(board.real, board.imag, "s", color="tab:orange", markersize=6,
              label=f"board image of 50 ohm, {model['board_ohm'].real:.1f} "
                    f"{'+' if model['board_ohm'].imag >= 0 else '-'} j{abs(model['board_ohm'].imag):.1f} ohm, "
                    f"{float(board_nf):.2f} dB")
    axis.legend(loc="upper center", bbox_to_anchor=(0.5, 0.0), fontsize=7, frameon=False)
    axis.set_title(f"NF against source impedance at the {model['plane']}\n{model['state']}, {model['corner']}, "
                   f"model fit of the {MACRO['netlist']} macro\nRn {model['rn_ohm']:.1f} ohm, "
                   f"fit residual {model['residual_db']:.3f} dB", fontsize=9)
    figure.tight_layout()
    save(figure, name, folder)


def plot_compression(curves, folder):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for (label, path), color in zip(curves, ("tab:blue", "tab:orange", "tab:green", "tab:red")):
        color = COLORS.get(label, color)
        pin, gain = read_compression(path)
        try:
            point = compression_point(pin, gain)
        except LinearityError:
            point = None
        text = "P1dB not reached" if point is None else f"P1dB {point:.1f} dBm"
        axis.plot(pin, gain, color=color, label=f"{label}, {text}")
        if point is not None:
            axis.plot(point, np.interp(point, pin, gain), "o", color=color)
    axis.grid(True, linewidth=0.3)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("gain at 2.44 GHz (dB)")
    axis.legend(fontsize=8)
    axis.set_title(f"Compression, {MACRO['netlist']} macro, transient, make linearity, tt", fontsize=9)
    figure.tight_layout()
    save(figure, "datasheet_compression.png", folder)


# Each edge of WU in the settle testbench is shown from 50 ns before it to
# 400 ns after it.
EDGES = (("WU rises", 50e-9), ("WU falls", 1.05e-6))


def plot_wake_change(runs, folder):
    table = read_table(runs / "settle" / "tt" / "settle.dat",
                       ("time", "wu", "wake", "spoil", "gate", "m1_ma"))
    figure, axes = plt.subplots(2, 2, figsize=(7.2, 5.2), sharex="col", sharey="row")
    for column, (title, edge) in enumerate(EDGES):
        shown = (table["time"] >= edge - 0.05e-6) & (table["time"] <= edge + 0.4e-6)
        time_ns = 1e9 * (table["time"][shown] - edge)
        current, levels = axes[0, column], axes[1, column]
        current.plot(time_ns, table["m1_ma"][shown], color="tab:blue")
        for name, color in (("wu", "0.4"), ("wake", "tab:green"), ("spoil", "tab:red")):
            levels.plot(time_ns, table[name][shown], color=color, label=name)
        current.set_title(title, fontsize=9)
        levels.set_xlabel("time from the WU edge (ns)")
        for axis in (current, levels):
            axis.grid(True, linewidth=0.3)
    axes[0, 0].set_ylabel("M1 current (mA)")
    axes[1, 0].set_ylabel("level (V)")
    axes[1, 0].legend(fontsize=8)
    figure.suptitle(f"Mode change, {MACRO['netlist']} macro, HG high, no tone, bench settle at tt\n"
                    f"{DATASHEET}", fontsize=9)
    figure.tight_layout()
    save(figure, "datasheet_wake_change.png", folder)


# Each EN edge of the pd testbench is shown from 50 ns before it: the fall
# for 150 ns, each rise for 900 ns.
EN_EDGES = (("EN falls, high gain", 0.5e-6, 0.15e-6),
            ("EN rises into high gain", 2.0e-6, 0.9e-6),
            ("EN rises into wake-up", 5.0e-6, 0.9e-6))
CORNER_COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple",
                 "ff_cold": "tab:green"}


def plot_power_down(runs, folder):
    tables = {corner: read_table(runs / "pd" / corner / "pd.dat",
                                 ("time", "en", "ibias", "gate", "m1_ma", "supply_ua"))
              for corner in CORNERS}
    figure, axes = plt.subplots(2, 3, figsize=(9.6, 5.2), sharex="col", sharey="row")
    for column, (title, edge, span) in enumerate(EN_EDGES):
        current, gate = axes[0, column], axes[1, column]
        for corner, table in tables.items():
            shown = (table["time"] >= edge - 0.05e-6) & (table["time"] <= edge + span)
            time_ns = 1e9 * (table["time"][shown] - edge)
            current.plot(time_ns, table["m1_ma"][shown], color=CORNER_COLORS[corner], label=corner)
            gate.plot(time_ns, table["gate"][shown], color=CORNER_COLORS[corner])
        current.set_title(title, fontsize=9)
        gate.set_xlabel("time from the EN edge (ns)")
        for axis in (current, gate):
            axis.grid(True, linewidth=0.3)
    axes[0, 0].set_ylabel("M1 current (mA)")
    axes[1, 0].set_ylabel("M1 gate (V)")
    axes[0, 2].legend(fontsize=8)
    figure.suptitle(f"Power-down and turn-on, {MACRO['netlist']} macro, HG high, no tone, bench pd\n"
                    f"{SIGNOFF}", fontsize=9)
    figure.tight_layout()
    save(figure, "datasheet_power_down.png", folder)


# ----------------------------------------------------------------------------
# Wake-up table
# ----------------------------------------------------------------------------
# The table of section 4.7 is written between two comment lines of the
# datasheet from the values of the sign-off and datasheet runs.

TABLE_START = ".. wake-up table, written by plot_datasheet.py wake_table"
TABLE_END   = ".. end of the wake-up table"

# Run, row, label and format of each line. Gain, NF, S11 and mu are the rows
# of the sign-off run; the operating point comes from the datasheet's sweep
# with wu_level set.
WAKE_ROWS   = (("signoff",   "wu_gain",    "Gain, dB",          "{:.2f}"),
               ("signoff",   "wu_nf",      "NF, dB",            "{:.2f}"),
               ("signoff",   "wu_s11",     "S11, dB",           "{:.2f}"),
               ("signoff",   "wu_mu",      "mu",                "{:.3f}"),
               ("datasheet", "wake_power", "Supply power, mW",  "{:.2f}"),
               ("datasheet", "wake_m1",    "M1 current, mA",    "{:.3f}"))
WAKE_SUFFIX = {"signoff": "", "datasheet": f" {WAKE_WHERE}"}


def read_values(path):
    """Row values of a signoff values.csv by (row, where), and the netlists that made them."""
    return runs.read_values(path, InputError)


def wake_table(values):
    """The RST list-table of the wake-up rows at every corner; VALUES by run."""
    lines = [TABLE_START, "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 40 15 15 15 15", "",
             f"   * - Figure ({MACRO['netlist']} macro)"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for run, row, label, form in WAKE_ROWS:
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            where = corner + WAKE_SUFFIX[run]
            if (row, where) not in values[run]:
                raise InputError(f"no value of {row} at {where} in the {run} run")
            lines.append(f"     - {form.format(values[run][(row, where)])}")
    return lines + ["", TABLE_END]


def write_wake_table(signoff_path, datasheet_path, sheet):
    values = {run: read_values(path)[0]
              for run, path in (("signoff", signoff_path), ("datasheet", datasheet_path))}
    text = read_complete(sheet, InputError)
    lines = text.splitlines()
    if lines.count(TABLE_START) != 1 or lines.count(TABLE_END) != 1:
        raise InputError(f"{sheet}: no single wake-up table block")
    start, end = lines.index(TABLE_START), lines.index(TABLE_END)
    if end < start:
        raise InputError(f"{sheet}: the wake-up table block ends before it starts")
    lines[start:end + 1] = wake_table(values)
    pathlib.Path(sheet).write_text("\n".join(lines) + "\n")
    print(f"wrote the wake-up table of {sheet}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def curve(text):
    label, separator, path = text.partition("=")
    if not separator or not label or not path:
        raise argparse.ArgumentTypeError(f"expected LABEL=PATH, got {text!r}")
    return label, pathlib.Path(path)


def main(arguments):
    parser = argparse.ArgumentParser(prog="plot_datasheet.py")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to draw, of {', '.join(PLOTTERS)} (default: all)")
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS,
                        help="spec folder of the datasheet run")
    parser.add_argument("--model", type=pathlib.Path, default=MODEL, help="model.json of the model_noise bench")
    parser.add_argument("--compression", type=curve, action="append",
                        help="LABEL=PATH of a compression.csv, once for each curve")
    parser.add_argument("--values", type=pathlib.Path, default=RUNS / "values.csv",
                        help="values.csv of the datasheet run, for the wake-up table")
    parser.add_argument("--signoff-values", type=pathlib.Path, default=SIGNOFF_VALUES,
                        help="values.csv of the sign-off run, for the wake-up table")
    parser.add_argument("--sheet", type=pathlib.Path, default=SHEET, help="datasheet that holds the table")
    parser.add_argument("--netlist", choices=("extracted", "schematic"), default="extracted",
                        help="netlist of the macro in the runs, for the titles")
    parser.add_argument("--out", type=pathlib.Path, default=PLOTS)
    options = parser.parse_args(arguments)
    MACRO["netlist"] = options.netlist
    unknown = [name for name in options.plots if name not in PLOTTERS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")

    try:
        for name in options.plots or PLOTTERS:
            PLOTTERS[name](options)
    except InputError as error:
        sys.exit(f"plot_datasheet.py: {error}")


PLOTTERS = {
    "gain_s11":    lambda options: plot_gain_s11(options.runs, options.out),
    "nf":          lambda options: plot_nf_frequency(options.runs, options.out),
    "nf_smith":    lambda options: plot_nf_smith(read_model(options.model), options.out),
    "nf_smith_wake": lambda options: plot_nf_smith(read_model(options.model, "wake_up"), options.out,
                                                   "datasheet_nf_smith_wake.png"),
    "wake_change": lambda options: plot_wake_change(options.runs, options.out),
    "power_down":  lambda options: plot_power_down(SIGNOFF_VALUES.parent, options.out),
    "wake_table":  lambda options: write_wake_table(options.signoff_values, options.values, options.sheet),
    "compression": lambda options: plot_compression(options.compression or COMPRESSION, options.out),
}


if __name__ == "__main__":
    main(sys.argv[1:])
