# ============================================================================
# test_noise_fit.py   noise parameter fit, ring log and gate resistance
# ============================================================================

import math
import pathlib

import numpy as np
import pytest

from model import noise
from model.gate import GateResistance, finger_resistance, fingers, poly_resistance
from model.twoport import cascade, series, shunt

CASES = pathlib.Path(__file__).resolve().parent / "cases"

KNOWN = noise.NoiseParameters(fmin=1.35, rn=40.0, yopt=1 / (30 + 20j))


def angle_deg(gamma):
    return math.degrees(np.angle(gamma))


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

# 4kT0Rs of input noise doubles F, whatever the corner temperature.
def test_noise_factor_of_source_noise():
    inoise = math.sqrt(4 * noise.BOLTZMANN * noise.T0 * 50)
    assert noise.noise_factor(inoise, 50) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("zopt", [24 + 101j, 24 - 101j, 80 + 30j])
def test_fit_recovers_known_parameters(zopt):
    known = noise.NoiseParameters(fmin=1.36, rn=57.5, yopt=1 / zopt)
    sources = noise.ring(33.5 + 106j)
    parameters, residual_db = noise.fit(sources, known.factor(sources))

    assert residual_db < 1e-6
    assert parameters.fmin == pytest.approx(known.fmin, rel=1e-6)
    assert parameters.rn == pytest.approx(known.rn, rel=1e-4)
    assert abs(parameters.gamma_opt()) == pytest.approx(abs(known.gamma_opt()), abs=1e-5)
    assert angle_deg(parameters.gamma_opt()) == pytest.approx(angle_deg(known.gamma_opt()), abs=0.01)


def test_fit_tolerates_printed_precision():
    sources = noise.ring(50 + 0j, points=8, radius=0.5)
    factors = KNOWN.factor(sources) * (1 + 1e-5 * np.cos(np.arange(len(sources))))
    parameters, residual_db = noise.fit(sources, factors)

    assert 0 < residual_db < 1e-4
    assert parameters.rn == pytest.approx(KNOWN.rn, rel=1e-3)
    assert angle_deg(parameters.gamma_opt()) == pytest.approx(angle_deg(KNOWN.gamma_opt()), abs=0.1)


def test_fit_needs_six_points():
    sources = noise.ring(50 + 0j, points=4)
    with pytest.raises(ValueError):
        noise.fit(sources, KNOWN.factor(sources))


def test_ring_surrounds_only_what_is_inside():
    sources = noise.ring(50 + 0j, points=8, radius=0.5)
    assert noise.surrounds(sources, 1 / (60 + 10j))
    assert not noise.surrounds(sources, 1 / (300 + 0j))


def test_ring_reach_is_a_share_of_the_radius():
    sources = noise.ring(50 + 0j, points=8, radius=0.5)
    assert noise.reach(sources, 1 / (50 + 0j)) == pytest.approx(0.0, abs=1e-6)
    assert noise.reach(sources, 1 / 150) == pytest.approx(1.0, rel=1e-5)


def test_control_block_brackets_negative_values():
    block = noise.control_block([50 + 0j, 30 - 20j])
    assert "compose ring_r values (50) (30)" in block
    assert "compose ring_x values (0) (-20)" in block
    assert "let noise_points = 31" in block and "let noise_start = 2.3e+09" in block


def test_control_block_needs_a_sweep():
    with pytest.raises(ValueError):
        noise.control_block([50 + 0j], [2.44e9])


# ----------------------------------------------------------------------------
# Correlation form
# ----------------------------------------------------------------------------

def test_correlation_round_trip():
    back = noise.NoiseParameters.from_correlation(*KNOWN.correlation())
    assert back.fmin == pytest.approx(KNOWN.fmin, rel=1e-12)
    assert back.rn == pytest.approx(KNOWN.rn, rel=1e-12)
    assert back.yopt == pytest.approx(KNOWN.yopt, rel=1e-12)


# ----------------------------------------------------------------------------
# Antenna-side network
# ----------------------------------------------------------------------------

# Matched 3 dB T attenuator ahead of a noiseless macro: F = 1 + (L - 1) T / T0.
@pytest.mark.parametrize("kelvin", [290.0, 358.15])
def test_attenuator_ahead_of_noiseless_macro(kelvin):
    attenuator = cascade(series(8.5786), shunt(1 / 141.42), series(8.5786))
    noiseless = noise.NoiseParameters(fmin=1.0, rn=0.0, yopt=1 / 50)
    factor = noise.through(attenuator, noiseless, kelvin)[0]
    assert factor == pytest.approx(1 + kelvin / noise.T0, rel=1e-4)


def test_lossless_network_moves_the_source():
    network = series(1j * 40.0)
    factor = noise.through(network, KNOWN, 290.0, source=30 - 20j)[0]
    assert factor == pytest.approx(KNOWN.fmin, rel=1e-9)


# ----------------------------------------------------------------------------
# Ring log
# ----------------------------------------------------------------------------

CASE_RING = noise.ring(50 + 0j, points=8, radius=0.5)
CASE_GRID = [2.44e9]


def read_case(name):
    return noise.read_ring((CASES / name).read_text(), CASE_RING, CASE_GRID)


def test_ring_log_gives_known_parameters():
    densities = read_case("noise_ring_good.log")[:, 0]
    parameters, residual_db = noise.fit(CASE_RING, noise.noise_factor(densities, CASE_RING))
    assert residual_db < 1e-4
    assert parameters.fmin == pytest.approx(KNOWN.fmin, rel=1e-4)
    assert parameters.rn == pytest.approx(KNOWN.rn, rel=1e-3)
    assert angle_deg(parameters.gamma_opt()) == pytest.approx(angle_deg(KNOWN.gamma_opt()), abs=0.05)


@pytest.mark.parametrize("name", ["noise_ring_truncated.log", "noise_ring_garbled.log",
                                  "noise_ring_missing.log"])
def test_bad_ring_log_fails(name):
    with pytest.raises(noise.RingError):
        read_case(name)


def test_ring_log_cut_at_a_line_fails():
    text = (CASES / "noise_ring_good.log").read_text()
    with pytest.raises(noise.RingError):
        noise.read_ring(text[:text.index("ring_point 7")], CASE_RING, CASE_GRID)


def test_ring_log_of_another_ring_fails():
    text = (CASES / "noise_ring_good.log").read_text()
    with pytest.raises(noise.RingError):
        noise.read_ring(text, noise.ring(50 + 0j, points=8, radius=0.4), CASE_GRID)


def test_empty_ring_log_fails():
    with pytest.raises(noise.RingError):
        noise.read_ring("", CASE_RING, CASE_GRID)


def test_ring_log_at_other_frequencies_fails():
    text = (CASES / "noise_ring_good.log").read_text()
    with pytest.raises(noise.RingError, match="other frequencies"):
        noise.read_ring(text, CASE_RING, [2.45e9])
    with pytest.raises(noise.RingError, match="other frequencies"):
        noise.read_ring(text, CASE_RING, [2.44e9, 2.45e9])


def test_ring_log_without_frequencies_fails():
    text = (CASES / "noise_ring_good.log").read_text().replace("ring_frequencies 2.44E+09\n", "")
    with pytest.raises(noise.RingError, match="no frequencies"):
        noise.read_ring(text, CASE_RING, CASE_GRID)


# ----------------------------------------------------------------------------
# Swept ring
# ----------------------------------------------------------------------------
# The log of a ring swept over three frequencies, written here from known
# parameters that move with frequency, as noise_ring.sp prints it.

SWEEP_GRID = np.array([2.30e9, 2.44e9, 2.60e9])


def known_at(frequency):
    scale = frequency / 2.44e9
    return noise.NoiseParameters(fmin=1.3 * scale, rn=40.0 * scale, yopt=1 / (30 + 20j * scale))


def swept_log(sources, grid=SWEEP_GRID):
    densities = np.column_stack([
        np.sqrt((known_at(frequency).factor(noise.swept(sources, frequency)) - 1)
                * 4 * noise.BOLTZMANN * noise.T0 * sources.real)
        for frequency in grid])
    lines = ["ring_frequencies " + " ".join(f"{frequency:.6g}" for frequency in grid)]
    for index, (source, row) in enumerate(zip(sources, densities)):
        lines.append(f"ring_point {index} {source.real:.6g} {source.imag:.6g} "
                     + " ".join(f"{density:.6g}" for density in row))
    lines.append(f"ring_points = {len(sources)}")
    return "\n".join(lines) + "\n"


def test_swept_source_follows_its_element():
    sources = np.array([50 + 0j, 30 + 40j, 30 - 40j])
    at_design = noise.swept(sources, 2.44e9)
    assert at_design == pytest.approx(sources, abs=1e-4)
    higher = noise.swept(sources, 2.60e9)
    assert higher[1].imag == pytest.approx(40 * 2.60 / 2.44, rel=1e-6)
    assert higher[2].imag == pytest.approx(-40 * 2.44 / 2.60, rel=1e-6)
    assert higher.real == pytest.approx(sources.real)


def test_swept_ring_gives_parameters_at_each_frequency():
    sources = noise.ring(33.5 + 106j)
    densities = noise.read_ring(swept_log(sources), sources, SWEEP_GRID)
    impedances = np.column_stack([noise.swept(sources, frequency) for frequency in SWEEP_GRID])
    fits = noise.fit_band(sources, noise.noise_factor(densities, impedances), SWEEP_GRID)
    for frequency, (parameters, residual_db) in zip(SWEEP_GRID, fits):
        known = known_at(frequency)
        assert residual_db < 1e-4
        assert parameters.fmin == pytest.approx(known.fmin, rel=1e-4)
        assert parameters.rn == pytest.approx(known.rn, rel=1e-3)
        assert parameters.yopt == pytest.approx(known.yopt, rel=1e-3)


def test_swept_ring_with_a_short_point_fails():
    sources = noise.ring(33.5 + 106j)
    lines = swept_log(sources).splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    with pytest.raises(noise.RingError, match="2 densities where 3"):
        noise.read_ring("\n".join(lines) + "\n", sources, SWEEP_GRID)


# ----------------------------------------------------------------------------
# Gate resistance
# ----------------------------------------------------------------------------

# Five fingers of 2 um by 0.15 um, each contacted at one end:
# R_finger = 48.2 * 2 / 0.45 + 152.
def test_gate_resistance_of_hand_netlist():
    assert len(fingers(CASES / "noise_gate_macro.spice")) == 5
    assert poly_resistance(CASES / "noise_gate.tech") == (48.2, 152.0)
    gate = GateResistance.from_layout(CASES / "noise_gate_macro.spice", CASES / "noise_gate.tech")
    assert gate.resistance == pytest.approx(366.2222 / 5, rel=1e-5)
    assert gate.capacitance == pytest.approx(180e-15, rel=1e-9)


def test_finger_resistance():
    assert finger_resistance(2.0, 0.15, 48.2, 152.0) == pytest.approx(366.2222, rel=1e-5)


# xschem writes junction areas as quoted expressions with spaces in them.
def test_gate_fingers_of_schematic_netlist(tmp_path):
    netlist = tmp_path / "cicada_macro.spice"
    netlist.write_text(".subckt cicada_macro rfin gate src vss\n"
                       "XM1 casc gate src vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=140 "
                       "ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
                       "sa=0 mult=1 m=1\n.ends cicada_macro\n")
    assert fingers(netlist) == [(2.0, 0.15)] * 140


def test_gate_netlist_without_macro_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mode_driver hg gate vdd vss\n"
                       "X0 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(ValueError):
        fingers(netlist)


def test_gate_tech_without_poly_fails(tmp_path):
    tech = tmp_path / "sky130A.tech"
    tech.write_text(" resist (allpolynonres)/active   48200\n")
    with pytest.raises(ValueError):
        poly_resistance(tech)


# 1 ohm at 290 K behind 180 fF, from 50 ohm: |1 + j 0.13798|^2 / 50.
def test_gate_term_known_answer():
    gate = GateResistance(resistance=1.0, capacitance=180e-15)
    assert gate.excess_factor(50.0, 290.0) == pytest.approx(0.0203808, rel=1e-5)
    assert gate.excess_factor(50.0, 580.0) == pytest.approx(2 * 0.0203808, rel=1e-5)


def test_folded_parameters_add_the_term():
    gate = GateResistance(resistance=0.93, capacitance=180e-15)
    folded = gate.folded(KNOWN, 358.15)
    sources = np.array([50, 33 + 106j, 12 - 40j, 200 + 5j])
    assert folded.factor(sources) == pytest.approx(
        KNOWN.factor(sources) + gate.excess_factor(sources, 358.15), rel=1e-9)
    assert gate.term_db(KNOWN, 50.0, 358.15) > 0
