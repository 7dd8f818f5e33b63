# ============================================================================
# bench.py   model testbenches: noise, and linearity with gain
# ============================================================================

import json
import math
import sys

import numpy as np

from model import friis, linearity, macro, noise, runs
from model.board import DESIGN, Board
from model.gate import GateResistance
from model.twoport import Z0, available_gain, cascade, output_impedance

BENCHES = runs.ROOT / "benches"


def design_point(network):
    index = int(np.argmin(np.abs(network.f - DESIGN)))
    if abs(network.f[index] - DESIGN) > macro.TOLERANCE_HZ:
        raise macro.ReadError(f"{network.name}: no point at {DESIGN / 1e9:g} GHz")
    return network.a[index:index + 1]


# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------

def gain(corner, board, networks, mixer):
    chain = macro.chain(networks["hg"].f, networks["hg"].a, mixer, board)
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

def noise_figures(corner, board, networks, radius=noise.RING_RADIUS):
    sources = noise.ring(noise.board_centre(board), radius=radius)
    factors = noise.run_ring(corner, sources)
    parameters, residual_db = noise.fit(sources, factors)
    if not noise.surrounds(sources, parameters.yopt):
        raise ValueError(f"{corner.folder.name}: the source ring does not surround Gamma_opt")

    gate = GateResistance.from_layout(corner.netlist)
    with_gate = gate.folded(parameters, corner.kelvin)
    network = board.abcd(DESIGN)
    factor_50 = noise.through(network, with_gate, corner.kelvin)[0]
    bare_50 = noise.through(network, parameters, corner.kelvin)[0]

    bench = runs.figures(corner.run(BENCHES / "noise.sp"), ["inoise_50"])
    bench_50 = noise.noise_factor(bench["inoise_50"], Z0)

    # Receiver with the given mixer, at the LNA's output impedance
    mixer = friis.Mixer.from_fixtures()
    lna = cascade(network, design_point(networks["hg"]))
    direct = runs.figures(corner.run("rx_noise"), ["inoise_rx"])

    gamma = parameters.gamma_opt()
    figures = {
        "nfmin_db":           parameters.fmin_db,
        "rn_ohm":             parameters.rn,
        "gamma_opt_mag":      abs(gamma),
        "gamma_opt_deg":      math.degrees(np.angle(gamma)),
        "fit_residual_db":    residual_db,
        "ring_reach":         noise.reach(sources, parameters.yopt),
        "gate_resistance_ohm": gate.resistance,
        "nf_gate_term_db":    float(noise.db(factor_50) - noise.db(bare_50)),
        "nf50_fit_db":        float(noise.db(bare_50)),
        "nf50_model_db":      float(noise.db(factor_50)),
        "nf50_noise_bench_db": float(noise.db(bench_50)),
        "rx_nf_db":           float(noise.db(friis.receiver(lna, factor_50, mixer))[0]),
        "rx_nf_friis_db":     float(noise.db(friis.receiver(lna, bare_50, mixer))[0]),
        "rx_nf_direct_db":    float(noise.db(noise.noise_factor(direct["inoise_rx"], Z0))),
        "lna_gain_available_db": float(10 * np.log10(available_gain(lna, Z0))[0]),
    }
    output = complex(output_impedance(lna, Z0)[0])
    record = {
        "fmin_db":       parameters.fmin_db,
        "rn_ohm":        parameters.rn,
        "yopt_s":        [parameters.yopt.real, parameters.yopt.imag],
        "gamma_opt_mag": abs(gamma),
        "gamma_opt_deg": math.degrees(np.angle(gamma)),
        "residual_db":   residual_db,
        "ring":          [{"r_ohm": z.real, "x_ohm": z.imag, "nf_db": float(noise.db(f))}
                          for z, f in zip(sources, factors)],
        "with_gate_resistance": {"fmin_db": with_gate.fmin_db, "rn_ohm": with_gate.rn,
                                 "yopt_s": [with_gate.yopt.real, with_gate.yopt.imag]},
        "lna_output_impedance_ohm": [output.real, output.imag],
    }
    return figures, record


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
    noise_found, record = noise_figures(state, board, networks, WAKE_RADIUS)
    found.update(noise_found)
    return {f"wu_{name}": value for name, value in found.items()}, record


# ----------------------------------------------------------------------------
# Testbenches
# ----------------------------------------------------------------------------
# Each part runs the block runs it needs and returns its figures with the
# records that model.json keeps beside them.

def noise_part(corner, board):
    networks = macro.networks(corner)
    mixer = macro.mixer(corner)
    figures, record = noise_figures(corner, board, networks)
    wake_found, wake_record = wake_up(corner, board, mixer)
    figures.update(wake_found)
    centre = noise.board_centre(board)
    return figures, {
        "noise":   record,
        "wake_up": {"parameters": WAKE_UP, "noise": wake_record},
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
