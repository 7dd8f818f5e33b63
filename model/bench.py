# ============================================================================
# bench.py   model testbenches: noise, and linearity with gain
# ============================================================================

import json
import math
import sys
from dataclasses import dataclass

import numpy as np
import skrf

from model import friis, linearity, macro, noise, runs, spice
from model.board import DESIGN, FIXTURES, Board
from model.gate import GateResistance
from model.twoport import Z0, available_gain, cascade, output_impedance

BENCHES = runs.ROOT / "benches"

DESIGN_COLUMN = int(np.argmin(np.abs(noise.NOISE_GRID - DESIGN)))


def design_point(network):
    index = int(np.argmin(np.abs(network.f - DESIGN)))
    if abs(network.f[index] - DESIGN) > macro.TOLERANCE_HZ:
        raise macro.ReadError(f"{network.name}: no point at {DESIGN / 1e9:g} GHz")
    return network.a[index:index + 1]


# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------

def chain_gain_db(network, mixer, board):
    band = macro.on_grid(network)
    return macro.chain(band.f, band.a, mixer, board).gain_db()


def gain(corner, board, networks, mixer):
    band = macro.on_grid(networks["hg"])
    chain = macro.chain(band.f, band.a, mixer, board)
    ac = runs.figures(corner.run(BENCHES / "ac.sp"), ["gain_hg_db"])
    return {
        "gain_model_db": chain.gain_db(),
        "gain_rfout_db": chain.rfout_db(),
        "gain_ac_db":    ac["gain_hg_db"],
        "gain_error_db": abs(chain.gain_db() - ac["gain_hg_db"]),
    }


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class RingFit:
    parameters:   noise.NoiseParameters
    with_gate:    noise.NoiseParameters
    band:         list
    figures:      dict
    band_figures: dict
    record:       dict


def noise_fit(corner, board, radius=noise.RING_RADIUS):
    """Noise parameters from one ring at each frequency of the noise grid, with
    the gate resistance folded in (band), and their figures at 2.44 GHz."""
    sources = noise.ring(noise.board_centre(board), radius=radius)
    factors = noise.run_ring(corner, sources)
    fits = noise.fit_band(sources, factors)
    parameters, residual_db = fits[DESIGN_COLUMN]

    # The ring's elements move its points with frequency, so Gamma_opt is held
    # inside the ring as it stands at each frequency.
    reaches = [noise.reach(noise.swept(sources, frequency), fitted.yopt)
               for frequency, (fitted, _) in zip(noise.NOISE_GRID, fits)]
    outside = [frequency for frequency, reach in zip(noise.NOISE_GRID, reaches) if reach >= 1]
    if not noise.surrounds(sources, parameters.yopt) or outside:
        where = ", ".join(f"{frequency / 1e9:.2f}" for frequency in outside) or "2.44"
        raise ValueError(f"{corner.folder.name}: the source ring does not surround "
                         f"Gamma_opt at {where} GHz")

    gate = GateResistance.from_layout(corner.netlist)
    band = [(frequency, gate.folded(fitted, corner.kelvin, frequency))
            for frequency, (fitted, _) in zip(noise.NOISE_GRID, fits)]
    with_gate = band[DESIGN_COLUMN][1]
    network = board.abcd(DESIGN)
    factor_50 = noise.through(network, with_gate, corner.kelvin)[0]
    bare_50 = noise.through(network, parameters, corner.kelvin)[0]

    gamma = parameters.gamma_opt()
    figures = {
        "nfmin_db":            parameters.fmin_db,
        "rn_ohm":              parameters.rn,
        "gamma_opt_mag":       abs(gamma),
        "gamma_opt_deg":       math.degrees(np.angle(gamma)),
        "fit_residual_db":     residual_db,
        "ring_reach":          noise.reach(sources, parameters.yopt),
        "gate_resistance_ohm": gate.resistance,
        "nf_gate_term_db":     float(noise.db(factor_50) - noise.db(bare_50)),
        "nf50_fit_db":         float(noise.db(bare_50)),
        "nf50_model_db":       float(noise.db(factor_50)),
    }
    band_figures = {
        "fit_residual_band_db": max(residual for _, residual in fits),
        "ring_reach_band":      max(reaches),
    }
    record = {
        "fmin_db":       parameters.fmin_db,
        "rn_ohm":        parameters.rn,
        "yopt_s":        [parameters.yopt.real, parameters.yopt.imag],
        "gamma_opt_mag": abs(gamma),
        "gamma_opt_deg": math.degrees(np.angle(gamma)),
        "residual_db":   residual_db,
        "ring":          [{"r_ohm": z.real, "x_ohm": z.imag, "nf_db": float(noise.db(f))}
                          for z, f in zip(sources, factors[:, DESIGN_COLUMN])],
        "with_gate_resistance": {"fmin_db": with_gate.fmin_db, "rn_ohm": with_gate.rn,
                                 "yopt_s": [with_gate.yopt.real, with_gate.yopt.imag]},
        "band": [{"frequency_hz": frequency, "fmin_db": fitted.fmin_db, "rn_ohm": fitted.rn,
                  "yopt_s": [fitted.yopt.real, fitted.yopt.imag], "residual_db": residual}
                 for frequency, (fitted, residual) in zip(noise.NOISE_GRID, fits)],
    }
    return RingFit(parameters, with_gate, band, figures, band_figures, record)


def noise_figures(corner, board, networks, radius=noise.RING_RADIUS):
    fit = noise_fit(corner, board, radius)
    figures, record = dict(fit.figures), dict(fit.record)
    network = board.abcd(DESIGN)
    factor_50 = noise.through(network, fit.with_gate, corner.kelvin)[0]
    bare_50 = noise.through(network, fit.parameters, corner.kelvin)[0]

    bench = runs.figures(corner.run(BENCHES / "noise.sp"), ["inoise_50"])
    bench_50 = noise.noise_factor(bench["inoise_50"], Z0)

    # Receiver with the given mixer, at the LNA's output impedance
    mixer = friis.Mixer.from_fixtures()
    lna = cascade(network, design_point(networks["hg"]))
    direct = runs.figures(corner.run("rx_noise"), ["inoise_rx"])

    figures.update({
        "nf50_noise_bench_db": float(noise.db(bench_50)),
        "rx_nf_db":           float(noise.db(friis.receiver(lna, factor_50, mixer))[0]),
        "rx_nf_friis_db":     float(noise.db(friis.receiver(lna, bare_50, mixer))[0]),
        "rx_nf_direct_db":    float(noise.db(noise.noise_factor(direct["inoise_rx"], Z0))),
        "lna_gain_available_db": float(10 * np.log10(available_gain(lna, Z0))[0]),
    })
    figures.update(fit.band_figures)
    output = complex(output_impedance(lna, Z0)[0])
    record["lna_output_impedance_ohm"] = [output.real, output.imag]
    return figures, record, fit.band


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------
# WU and HG high. The same block decks run with wu_level set. The noise ring
# stays about the board's image of 50 ohm but is widened, because Gamma_opt
# moves out towards the edge of the chart at the lower bias and a ring of
# the full-bias radius only just encloses it at ss_hot.

WAKE_UP     = {"wu_level": 1}
WAKE_RADIUS = 0.8


def wake_up(corner, board, mixer):
    state = corner.state("wake_up", **WAKE_UP)
    networks = macro.networks(state)
    found = gain(state, board, networks, mixer)
    noise_found, record, band = noise_figures(state, board, networks, WAKE_RADIUS)
    found.update(noise_found)
    view = View(networks["hg"], band, found["nf50_model_db"], found["gain_model_db"])
    return {f"wu_{name}": value for name, value in found.items()}, record, view


# ----------------------------------------------------------------------------
# Low gain
# ----------------------------------------------------------------------------
# HG, MG and WU low. Only the ring runs in this state, for the low-gain view;
# the transistor benches give the low-gain NF at 50 ohm. The ring is widened
# as in wake-up, because Gamma_opt lies further out than in high gain and,
# with a lossier source coil, left a ring of the full-bias radius at 2.30 GHz.

LOW_GAIN   = {"hg_level": 0}
LOW_RADIUS = 0.8


def ring_state(corner, board, networks, mixer, name, levels, radius, mode):
    """Noise fit, gain and view of a state in which only the ring runs."""
    state = corner.state(name, **levels)
    fit = noise_fit(state, board, radius)
    found = dict(fit.figures)
    found["gain_model_db"] = chain_gain_db(networks[mode], mixer, board)
    found.update(fit.band_figures)
    view = View(networks[mode], fit.band, found["nf50_model_db"], found["gain_model_db"])
    return {f"{mode}_{key}": value for key, value in found.items()}, fit.record, view


def low_gain(corner, board, networks, mixer):
    return ring_state(corner, board, networks, mixer, "low_gain", LOW_GAIN, LOW_RADIUS, "lg")


# ----------------------------------------------------------------------------
# Mid gain
# ----------------------------------------------------------------------------
# HG low, MG high and WU low: full bias, the split as in high gain and the mid
# bar on RFOUT. Only the ring runs in this state, for the mid-gain view, as in
# low gain.

MID_GAIN   = {"hg_level": 0, "mg_level": 1}
MID_RADIUS = noise.RING_RADIUS


def mid_gain(corner, board, networks, mixer):
    return ring_state(corner, board, networks, mixer, "mid_gain", MID_GAIN, MID_RADIUS, "mg")


# ----------------------------------------------------------------------------
# Touchstone views
# ----------------------------------------------------------------------------
# One two-port for each mode at this corner, with its noise block, written
# here and read back with scikit-rf. NF at 50 ohm through the board and the
# gain into the mixer at 2.44 GHz are taken again from the file, and their
# distance from the bench's own figures is the view's error.

VIEW_NAME = "cicada_macro_{mode}_{corner}.s2p"
VIEW_MODES = {
    "hg": "high gain, HG high and WU low",
    "mg": "mid gain, HG low, MG high and WU low",
    "lg": "low gain, HG low, MG low and WU low",
    "wu": "wake-up, HG high and WU high",
}


@dataclass(frozen=True)
class View:
    network: skrf.Network
    noise:   list
    nf50_db: float
    gain_db: float


def view_header(corner, mode, gate_resistance):
    fixtures = spice.required(FIXTURES, ["pad_cap", "iref"])
    first, last = noise.NOISE_GRID[0] / 1e9, noise.NOISE_GRID[-1] / 1e9
    return [
        f"cicada_macro {mode}: {VIEW_MODES[mode]}, corner {corner.name}",
        "Written by the model_noise bench of cicada-rx (python3 -m model.bench noise)",
        f"Reference impedance {Z0:g} ohm at both ports",
        f"Port 1 is the RFIN pin with the {fixtures['pad_cap'] * 1e15:g} fF pad included, "
        "port 2 is RFOUT behind an ideal DC block",
        f"Bias: VDD {corner.vdd:g} V through the bond wire, EN high, IBIAS from a pfet mirror leg "
        f"copying {fixtures['iref'] * 1e6:g} uA, {corner.temp:g} C",
        "Source and tank coils of spice/cicada_lna.spice included",
        f"S-parameters {macro.SWEEP[0] / 1e9:g} to {macro.SWEEP[-1] / 1e9:g} GHz in 10 MHz steps "
        "from ngspice .sp, with no mixer at RFOUT",
        f"Noise parameters {first:.2f} to {last:.2f} GHz in 10 MHz steps, fitted to ngspice "
        f".noise at {noise.RING_POINTS + 1} source impedances with the source at 290 K",
        "Noise taken with the mixer gate at RFOUT, and with M1's gate resistance "
        f"({gate_resistance:.2f} ohm, estimated from the drawn fingers) added",
    ]


def read_back(path, board, mixer, kelvin):
    """Gain and NF at 50 ohm at 2.44 GHz of a view, as scikit-rf reads it."""
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: scikit-rf cannot read it ({error})") from None
    if not network.noisy:
        raise ValueError(f"{path}: scikit-rf finds no noise block")
    index = int(np.argmin(np.abs(network.f - DESIGN)))
    if abs(network.f[index] - DESIGN) > macro.TOLERANCE_HZ:
        raise ValueError(f"{path}: no point at {DESIGN / 1e9:g} GHz")

    # scikit-rf gives NaN noise outside the noise block, so only 2.44 GHz is taken.
    point = network[index:index + 1]
    parameters = noise.NoiseParameters(fmin=float(point.nfmin[0]), rn=float(point.rn[0]),
                                       yopt=complex(point.y_opt[0]))
    factor = noise.through(board.abcd(DESIGN), parameters, kelvin)[0]
    return chain_gain_db(network, mixer, board), float(noise.db(factor))


def write_views(corner, board, mixer, views, gate_resistance):
    figures = {}
    for mode, view in views.items():
        path = corner.path(VIEW_NAME.format(mode=mode, corner=corner.name))
        macro.write_touchstone(path, view.network, view.noise,
                               view_header(corner, mode, gate_resistance))
        gain_db, nf50_db = read_back(path, board, mixer, corner.kelvin)
        figures[f"view_{mode}_gain_error_db"] = abs(gain_db - view.gain_db)
        figures[f"view_{mode}_nf_error_db"] = abs(nf50_db - view.nf50_db)
    figures["view_error_db"] = max(figures.values())
    return figures


# ----------------------------------------------------------------------------
# Testbenches
# ----------------------------------------------------------------------------
# Each part runs the block runs it needs and returns its figures with the
# records that model.json keeps beside them.

def noise_part(corner, board):
    networks = macro.networks(corner)
    mixer = macro.mixer(corner)
    figures, record, band = noise_figures(corner, board, networks)
    high = View(networks["hg"], band, figures["nf50_model_db"],
                chain_gain_db(networks["hg"], mixer, board))
    figures["gain_model_db"] = high.gain_db
    mid_found, mid_record, mid = mid_gain(corner, board, networks, mixer)
    low_found, low_record, low = low_gain(corner, board, networks, mixer)
    wake_found, wake_record, wake = wake_up(corner, board, mixer)
    figures.update(mid_found)
    figures.update(low_found)
    figures.update(wake_found)
    views = {"hg": high, "mg": mid, "lg": low, "wu": wake}
    figures.update(write_views(corner, board, mixer, views, figures["gate_resistance_ohm"]))
    centre = noise.board_centre(board)
    return figures, {
        "noise":    record,
        "mid_gain": {"parameters": MID_GAIN, "noise": mid_record},
        "low_gain": {"parameters": LOW_GAIN, "noise": low_record},
        "wake_up":  {"parameters": WAKE_UP, "noise": wake_record},
        "board_source_impedance_ohm": [centre.real, centre.imag],
    }


def linearity_part(corner, board):
    networks = macro.networks(corner)
    figures = gain(corner, board, networks, macro.mixer(corner))
    figures.update(linearity.figures(corner))
    return figures, {}


PARTS = {"noise": noise_part, "linearity": linearity_part}


def main(arguments=sys.argv[1:]):
    if len(arguments) != 1 or arguments[0] not in PARTS:
        sys.exit(f"usage: python3 -m model.bench {'|'.join(PARTS)}")
    part = arguments[0]
    try:
        corner = runs.Corner()
        figures, record = PARTS[part](corner, Board.from_fixtures())
    except (runs.RunError, ValueError, OSError) as error:
        sys.exit(f"model {part}: {error}")

    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"model {part}: {name} is {value}")
        print(f"{name} = {value:.4f}")

    summary = {
        "corner":       corner.name,
        "frequency_hz": DESIGN,
        "z0_ohm":       Z0,
        "plane":        "RFIN pin, pad included",
        **record,
        "figures":      figures,
    }
    corner.path("model.json").write_text(json.dumps(summary, indent=2) + "\n")


if __name__ == "__main__":
    main()
