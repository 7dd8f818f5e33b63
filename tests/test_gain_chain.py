# ============================================================================
# test_gain_chain.py   Touchstone reader and gain chain known answers
# ============================================================================

import math
import pathlib

import numpy as np
import pytest

from model import runs
from model.board import DESIGN, Board
from model.macro import GRID, Mixer, ReadError, chain, read_touchstone

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# tests/cases/twoport_rc.s2p and twoport_mixer.dat
SERIES     = 100.0
SHUNT      = 1e-12
LOAD       = 1e-3
LOAD_CAP   = 50e-15
TRANSFER   = 0.9 - 0.1j


def hand_gain(frequency, board, transfer=TRANSFER):
    """Source, board shunt, gate coil, series R, shunt C and the load, by node."""
    omega = 2 * np.pi * frequency
    load = 1 / (1j * omega * SHUNT + LOAD + 1j * omega * LOAD_CAP)
    right = board.gate_coil_impedance(frequency) + SERIES + load
    node = 1 / (board.shunt_admittance(frequency) + 1 / right)
    rfout = node / (50 + node) * load / right
    return 2 * rfout * transfer, 2 * rfout


# ----------------------------------------------------------------------------
# Known divider
# ----------------------------------------------------------------------------

def test_divider_through_the_chain():
    board = Board.from_fixtures()
    macro = read_touchstone(CASES / "twoport_rc.s2p")
    mixer = Mixer.read(CASES / "twoport_mixer.dat")
    result = chain(macro.f, macro.a, mixer, board)

    gate, rfout = hand_gain(GRID, board)
    assert np.allclose(result.gate, gate, rtol=1e-6)
    assert np.allclose(result.rfout, rfout, rtol=1e-6)

    index = result.at(DESIGN)
    assert result.gain_db() == pytest.approx(20 * math.log10(abs(gate[index])), abs=1e-6)
    assert result.rfout_db() - result.gain_db() == pytest.approx(-20 * math.log10(abs(TRANSFER)), abs=1e-6)


def test_divider_without_a_board():
    board = Board(gate_coil=1e-18, gate_coil_quality=1e9, board_cap=1e-24,
                  board_cap_quality=1e9, pad_cap=0)
    macro = read_touchstone(CASES / "twoport_rc.s2p")
    mixer = Mixer(GRID, np.full(len(GRID), 1 / 150 + 0j), np.ones(len(GRID), dtype=complex))
    result = chain(macro.f, macro.a, mixer, board)

    # 50 ohm, then 100 ohm, into 1 pF across 150 ohm
    omega = 2 * np.pi * DESIGN
    load = 1 / (1j * omega * SHUNT + 1 / 150)
    expected = 2 * load / (150 + load)
    assert result.gate[result.at()] == pytest.approx(expected, rel=1e-6)


def test_chain_refuses_other_frequencies():
    macro = read_touchstone(CASES / "twoport_rc.s2p")
    mixer = Mixer(GRID + 5e6, np.ones(len(GRID)), np.ones(len(GRID)))
    with pytest.raises(ReadError, match="different frequencies"):
        chain(macro.f, macro.a, mixer)


# ----------------------------------------------------------------------------
# Touchstone reader
# ----------------------------------------------------------------------------

def test_reader_takes_the_case():
    macro = read_touchstone(CASES / "twoport_rc.s2p")
    assert macro.nports == 2 and len(macro.f) == 201
    index = int(np.argmin(abs(macro.f - DESIGN)))
    omega = 2 * np.pi * DESIGN
    z = 1 / (1j * omega * SHUNT + 1 / 50)
    assert macro.s[index, 1, 0] == pytest.approx(2 * z / (50 + SERIES + z), rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("twoport_truncated.s2p", "ends mid-line"),
    ("twoport_garbled.s2p",   "not a number"),
    ("twoport_absent.s2p",    "cannot read"),
])
def test_reader_fails_on_case(name, message):
    with pytest.raises(ReadError, match=message):
        read_touchstone(CASES / name)


def cut(tmp_path, keep):
    lines = (CASES / "twoport_rc.s2p").read_text().splitlines()
    path = tmp_path / "cut.s2p"
    path.write_text("\n".join(keep(lines)) + "\n")
    return path


def test_reader_fails_on_a_file_cut_between_rows(tmp_path):
    with pytest.raises(ReadError, match="where the grid has 201"):
        read_touchstone(cut(tmp_path, lambda lines: lines[:150]))


def test_reader_fails_on_one_port(tmp_path):
    path = cut(tmp_path, lambda lines: lines[:2] + [" ".join(line.split()[:3]) for line in lines[2:]])
    with pytest.raises(ReadError, match="3 fields where 9"):
        read_touchstone(path)


def test_reader_fails_on_a_value_that_is_not_finite(tmp_path):
    def spoil(lines):
        fields = lines[50].split()
        fields[4] = "nan"
        return lines[:50] + [" ".join(fields)] + lines[51:]
    with pytest.raises(ReadError, match="not finite"):
        read_touchstone(cut(tmp_path, spoil))


def test_reader_needs_the_design_point(tmp_path):
    path = cut(tmp_path, lambda lines: lines[:2] + lines[2:96])
    with pytest.raises(ReadError, match="no point at 2.44 GHz"):
        read_touchstone(path, grid=None)
    assert len(read_touchstone(CASES / "twoport_rc.s2p", grid=None).f) == 201


def test_reader_fails_on_another_reference(tmp_path):
    path = cut(tmp_path, lambda lines: [lines[0], "# Hz S RI R 75"] + lines[2:])
    with pytest.raises(ReadError, match="75 ohm"):
        read_touchstone(path)


# ----------------------------------------------------------------------------
# Mixer reader
# ----------------------------------------------------------------------------

def test_mixer_reader_takes_the_case():
    mixer = Mixer.read(CASES / "twoport_mixer.dat")
    assert mixer.admittance[0].real == pytest.approx(LOAD)
    assert mixer.transfer[-1] == pytest.approx(TRANSFER)


@pytest.mark.parametrize("spoil, message", [
    (lambda lines: [lines[0].replace("transfer_im", "transfer")] + lines[1:], "header"),
    (lambda lines: lines[:100],                                               "where the grid has 201"),
    (lambda lines: lines[:9] + [lines[9] + " 1.0"] + lines[10:],              "6 fields where 5"),
])
def test_mixer_reader_fails(tmp_path, spoil, message):
    lines = (CASES / "twoport_mixer.dat").read_text().splitlines()
    path = tmp_path / "mixer.dat"
    path.write_text("\n".join(spoil(lines)) + "\n")
    with pytest.raises(ReadError, match=message):
        Mixer.read(path)


# ----------------------------------------------------------------------------
# Block runs in a state
# ----------------------------------------------------------------------------

STATE_DECK = """* state test deck
.param wu_level = 0
Vwake  wake 0  {wu_level*1.8}
Rwake  wake 0  1k
.control
op
echo "wake_v = $&v(wake)"
.endc
.end
"""


def corner_in(folder):
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    return runs.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(folder / "run"),
                        "SIGNOFF_HEADER": str(folder / "header.spice"),
                        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})


def test_state_overrides_the_deck_parameter(tmp_path):
    deck = tmp_path / "wake.sp"
    deck.write_text(STATE_DECK)
    corner = corner_in(tmp_path)
    state = corner.state("wake_up", wu_level=1)

    assert runs.figures(corner.run(deck), ["wake_v"])["wake_v"] == pytest.approx(0.0)
    assert runs.figures(state.run(deck), ["wake_v"])["wake_v"] == pytest.approx(1.8)
    assert state.folder == corner.folder / "wake_up"
    assert (state.folder / "wake.log").is_file() and corner.parameters == {}


def test_corner_needs_its_environment():
    with pytest.raises(runs.RunError, match="SIGNOFF_CORNER"):
        runs.Corner({})
