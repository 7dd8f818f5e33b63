# ============================================================================
# test_touchstone.py   Touchstone noise block, reader and writer
# ============================================================================

import math
import pathlib

import numpy as np
import pytest
import skrf

from model import noise
from model.macro import ReadError, noise_parameters, read_touchstone, write_touchstone
from model.twoport import available_gain, cascade, series, shunt

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CASE  = CASES / "twoport_noise.s2p"

# tests/cases/twoport_noise.s2p: a shunt capacitor, a series resistor and a
# shunt resistor, all at 290 K
SHUNT_C    = 1e-12
SERIES_R   = 100.0
SHUNT_R    = 200.0
FREQUENCY  = np.array([2.40e9, 2.44e9, 2.48e9])
CASE_FIRST = ("! Written by case_text() in tests/test_touchstone.py: shunt 1 pF, "
              "series 100 ohm, shunt 200 ohm, noise at 290 K")


def case_abcd(frequency):
    omega = 2 * np.pi * np.atleast_1d(frequency)
    return cascade(shunt(1j * omega * SHUNT_C), series(np.full(len(omega), SERIES_R)),
                   shunt(np.full(len(omega), 1 / SHUNT_R)))


# A passive network at T0 has the admittance-form correlation Re(Y) (in
# units of 4kT0), taken to the chain form by T = [[0, B], [1, D]].
def case_noise(frequency):
    (a, b), (c, d) = case_abcd(frequency)[0]
    admittance = np.array([[d, b * c - a * d], [-1, a]]) / b
    transform = np.array([[0, b], [1, d]])
    chain = transform @ admittance.real @ transform.conj().T
    return noise.NoiseParameters.from_correlation(chain[0, 0].real, chain[1, 0], chain[1, 1].real)


def case_text():
    lines = [CASE_FIRST, "# GHz S MA R 50"]
    for frequency in FREQUENCY:
        s = skrf.network.a2s(case_abcd(frequency), 50)[0]
        pairs = (s[0, 0], s[1, 0], s[0, 1], s[1, 1])
        lines.append(f"{frequency / 1e9:.2f} " + " ".join(
            f"{abs(value):.10e} {math.degrees(np.angle(value)):.8f}" for value in pairs))
    lines.append("! noise parameters")
    for frequency in FREQUENCY:
        parameters = case_noise(frequency)
        gamma = parameters.gamma_opt()
        lines.append(f"{frequency / 1e9:.2f} {parameters.fmin_db:.8f} {abs(gamma):.8f} "
                     f"{math.degrees(np.angle(gamma)):.6f} {parameters.rn / 50:.8f}")
    return "\n".join(lines) + "\n"


def spoiled(tmp_path, spoil):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "spoiled.s2p"
    path.write_text("\n".join(spoil(lines)) + "\n")
    return path


# ----------------------------------------------------------------------------
# Case
# ----------------------------------------------------------------------------

def test_case_is_what_its_generator_writes():
    assert CASE.read_text() == case_text()


# F of a passive network at T0 is 1 / G_A from every source.
@pytest.mark.parametrize("source", [50, 30 + 20j, 120 - 45j])
def test_case_noise_is_that_of_a_passive_network(source):
    for frequency in FREQUENCY:
        factor = case_noise(frequency).factor(source)
        assert factor == pytest.approx(1 / available_gain(case_abcd(frequency), source)[0], rel=1e-9)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_reader_returns_the_network_and_its_noise():
    network = read_touchstone(CASE, grid=None, noise_grid=FREQUENCY)
    assert np.allclose(network.s, skrf.network.a2s(case_abcd(FREQUENCY), 50), rtol=1e-8)

    found = noise_parameters(network)
    assert [frequency for frequency, _ in found] == pytest.approx(FREQUENCY)
    for frequency, parameters in found:
        known = case_noise(frequency)
        assert parameters.fmin_db == pytest.approx(known.fmin_db, abs=1e-7)
        assert parameters.rn == pytest.approx(known.rn, rel=1e-7)
        assert parameters.yopt == pytest.approx(known.yopt, rel=1e-6)


def test_read_noise_gives_one_over_available_gain():
    network = read_touchstone(CASE, grid=None)
    for (frequency, parameters), abcd in zip(noise_parameters(network), network.a):
        for source in (50, 30 + 20j, 120 - 45j):
            gain = available_gain(abcd[None], source)[0]
            assert parameters.factor(source) == pytest.approx(1 / gain, rel=1e-6)


def test_reader_agrees_with_scikit_rf():
    ours = read_touchstone(CASE, grid=None)
    theirs = skrf.Network(str(CASE))
    assert np.allclose(ours.s, theirs.s, rtol=1e-12)
    assert np.allclose(ours.noise_freq.f, theirs.noise_freq.f)
    assert np.allclose(ours.noise, theirs.noise, rtol=1e-12)
    assert np.allclose(ours.nfmin_db, theirs.nfmin_db)


def test_noise_block_is_optional_unless_asked_for():
    assert not read_touchstone(CASES / "twoport_rc.s2p").noisy
    with pytest.raises(ReadError, match="no noise block"):
        read_touchstone(CASES / "twoport_rc.s2p", noise_grid=FREQUENCY)
    with pytest.raises(ReadError, match="no noise block"):
        noise_parameters(read_touchstone(CASES / "twoport_rc.s2p"))


@pytest.mark.parametrize("spoil, message", [
    (lambda lines: lines[:-1],                                          "2 noise frequencies"),
    (lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:4])],      "4 fields where 5"),
    (lambda lines: lines[:-1] + [lines[-1].replace("2.48", "2.4B")],    "not a number"),
    (lambda lines: lines[:-1] + [lines[-1] + " 0.5"],                   "6 fields where 5"),
    (lambda lines: lines + [lines[4]],                                  "9 fields where 5"),
    (lambda lines: lines[:-2] + [lines[-1], lines[-2]],                 "noise frequencies do not rise"),
    (lambda lines: lines[:-1] + [lines[-1].replace(" 0.", " 1.", 2)],   "out of range"),
])
def test_reader_fails_on_a_spoiled_noise_block(tmp_path, spoil, message):
    with pytest.raises(ReadError, match=message):
        read_touchstone(spoiled(tmp_path, spoil), grid=None, noise_grid=FREQUENCY)


def test_reader_fails_on_a_noise_block_cut_mid_line(tmp_path):
    path = tmp_path / "cut.s2p"
    path.write_text(CASE.read_text()[:-20])
    with pytest.raises(ReadError, match="ends mid-line"):
        read_touchstone(path, grid=None)


def test_reader_fails_on_s_parameters_out_of_order(tmp_path):
    path = spoiled(tmp_path, lambda lines: lines[:2] + [lines[3], lines[2]] + lines[4:])
    with pytest.raises(ReadError, match="frequencies do not rise"):
        read_touchstone(path, grid=None)


def test_reader_fails_on_a_noise_row_among_the_s_parameters(tmp_path):
    path = spoiled(tmp_path, lambda lines: lines[:4] + [lines[-3]] + lines[4:])
    with pytest.raises(ReadError, match="9 fields where 5"):
        read_touchstone(path, grid=None)


def test_reader_fails_on_a_short_row_before_the_noise_block(tmp_path):
    path = spoiled(tmp_path, lambda lines: lines[:4] + [" ".join(lines[4].split()[:5])] + lines[5:])
    with pytest.raises(ReadError, match="5 fields where 9"):
        read_touchstone(path, grid=None)


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def test_writer_round_trip(tmp_path):
    network = read_touchstone(CASE, grid=None)
    block = noise_parameters(network)
    path = tmp_path / "written.s2p"
    write_touchstone(path, network, block, ["reference 50 ohm"])

    assert path.read_text().startswith("! reference 50 ohm\n# GHz S RI R 50\n")
    back = read_touchstone(path, grid=None, noise_grid=FREQUENCY)
    assert np.allclose(back.s, network.s, rtol=1e-8, atol=1e-12)
    for (_, written), (_, read) in zip(block, noise_parameters(back)):
        assert read.fmin_db == pytest.approx(written.fmin_db, abs=1e-6)
        assert read.rn == pytest.approx(written.rn, rel=1e-5)
        assert read.gamma_opt() == pytest.approx(written.gamma_opt(), abs=2e-6)

    theirs = skrf.Network(str(path))
    assert theirs.noisy and np.allclose(theirs.nfmin_db, network.nfmin_db, atol=1e-6)
