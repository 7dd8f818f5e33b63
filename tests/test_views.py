# ============================================================================
# test_views.py   blackbox, LEF and symbol pins, and Touchstone views
# ============================================================================

import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest
import skrf

from model import macro, noise
from model.bench import VIEW_MODES
from views import gather, pins

ROOT     = pathlib.Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases"
BLACKBOX = ROOT / "views" / "cicada_macro.sv"
SYMBOL   = ROOT / "xschem" / "cicada_macro.sym"
LEF      = CASES / "views_macro_match.lef"
CONFIG   = ROOT / "signoff" / "cicada.toml"
CORNERS  = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def run(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# ----------------------------------------------------------------------------
# Blackbox
# ----------------------------------------------------------------------------

def test_blackbox_has_the_macro_pins():
    assert pins.blackbox_pins(BLACKBOX, "cicada_macro") == {
        "RFIN": "INPUT", "RFOUT": "OUTPUT", "HG": "INPUT", "MG": "INPUT", "WU": "INPUT",
        "EN": "INPUT", "IBIAS": "INPUT",
        "src": "INOUT", "VDD": "INOUT", "VSS": "INOUT"}


def test_blackbox_ports_in_the_macro_order():
    assert list(pins.blackbox_pins(BLACKBOX, "cicada_macro")) == [
        "RFIN", "RFOUT", "HG", "MG", "WU", "EN", "IBIAS", "src", "VDD", "VSS"]


def test_blackbox_holds_no_behaviour():
    text = BLACKBOX.read_text()
    body = text[text.index(");"):text.index("endmodule")]
    assert body.strip() == ");"


@pytest.mark.parametrize("ports, message", [
    ("RFIN, input wire HG", "cannot read port 'RFIN'"),
    ("input wire RFIN, output wire RFIN", "repeated"),
    ("input wire [3:0] BUS", "cannot read port"),
])
def test_blackbox_reader_fails(tmp_path, ports, message):
    path = tmp_path / "cicada_macro.sv"
    path.write_text(f"module cicada_macro ({ports});\nendmodule\n")
    with pytest.raises(pins.PinError, match=message):
        pins.blackbox_pins(path, "cicada_macro")


# ----------------------------------------------------------------------------
# LEF against the blackbox
# ----------------------------------------------------------------------------

def test_matching_lef_passes():
    result = run("views.pins", BLACKBOX, LEF, SYMBOL)
    assert result.returncode == 0, result.stderr
    assert "same 10 pins" in result.stdout and "10 of them with a direction" in result.stdout


def test_lef_without_directions_is_held_to_names():
    result = run("views.pins", BLACKBOX, CASES / "views_macro_bare.lef", SYMBOL)
    assert result.returncode == 0, result.stderr
    assert "0 of them with a direction" in result.stdout


def test_differing_lef_fails_on_each_difference():
    result = run("views.pins", BLACKBOX, CASES / "views_macro_differ.lef", SYMBOL)
    assert result.returncode != 0
    for line in ("RFOUT is OUTPUT in the blackbox and INPUT in the LEF",
                 "HG is in the blackbox and not in the LEF",
                 "src is in the blackbox and not in the LEF",
                 "hg is in the LEF and not in the blackbox"):
        assert line in result.stderr


@pytest.mark.parametrize("lef, message", [
    (CASES / "views_macro_truncated.lef", "cut short"),
    (CASES / "views_macro_absent.lef",    "cannot read"),
    (CASES / "twoport_rc.s2p",            "no MACRO cicada_macro"),
])
def test_unreadable_lef_fails(lef, message):
    result = run("views.pins", BLACKBOX, lef, SYMBOL)
    assert result.returncode != 0 and message in result.stderr


def test_lef_of_another_macro_fails(tmp_path):
    path = tmp_path / "other.lef"
    path.write_text(LEF.read_text().replace("cicada_macro", "nokit_macro"))
    result = run("views.pins", BLACKBOX, path, SYMBOL)
    assert result.returncode != 0 and "no MACRO cicada_macro" in result.stderr


# ----------------------------------------------------------------------------
# Symbol against the blackbox
# ----------------------------------------------------------------------------

def test_macro_symbol_has_the_blackbox_pins_in_order():
    assert pins.symbol_pins(SYMBOL) == pins.blackbox_pins(BLACKBOX, "cicada_macro")
    assert list(pins.symbol_pins(SYMBOL)) == list(pins.blackbox_pins(BLACKBOX, "cicada_macro"))


def test_matching_symbol_passes():
    result = run("views.pins", BLACKBOX, LEF, CASES / "views_macro_match.sym")
    assert result.returncode == 0, result.stderr
    assert "same 10 pins" in result.stdout


def test_differing_symbol_fails_on_each_difference():
    result = run("views.pins", BLACKBOX, LEF, CASES / "views_macro_differ.sym")
    assert result.returncode != 0
    for line in ("RFOUT is OUTPUT in the blackbox and INPUT in the symbol",
                 "MG is in the blackbox and not in the symbol",
                 "VSS is in the blackbox and not in the symbol",
                 "mg is in the symbol and not in the blackbox"):
        assert line in result.stderr


def test_symbol_in_another_order_fails(tmp_path):
    path = tmp_path / "cicada_macro.sym"
    text = (CASES / "views_macro_match.sym").read_text()
    path.write_text(text.replace("name=HG ", "name=TMP ").replace("name=MG ", "name=HG ")
                    .replace("name=TMP ", "name=MG "))
    result = run("views.pins", BLACKBOX, LEF, path)
    assert result.returncode != 0 and "pin order RFIN RFOUT MG HG" in result.stderr


@pytest.mark.parametrize("symbol, message", [
    (CASES / "views_macro_truncated.sym", "cut short"),
    (CASES / "views_macro_absent.sym",    "cannot read"),
    (CASES / "views_macro_match.lef",     "no xschem header"),
])
def test_unreadable_symbol_fails(symbol, message):
    result = run("views.pins", BLACKBOX, LEF, symbol)
    assert result.returncode != 0 and message in result.stderr


@pytest.mark.parametrize("record, message", [
    ("B 5 0 0 5 5 {name=RFIN}", "cannot read pin"),
    ("B 5 0 0 5 5 {name=RFIN dir=sideways}", "cannot read pin"),
    ("B 5 0 0 5 5 {name=RFIN dir=in}\nB 5 0 10 5 15 {name=RFIN dir=in}", "repeated"),
])
def test_symbol_reader_fails(tmp_path, record, message):
    path = tmp_path / "cicada_macro.sym"
    path.write_text("v {xschem version=3.4.7 file_version=1.2}\nK {type=subcircuit}\n" + record + "\n")
    with pytest.raises(pins.PinError, match=message):
        pins.symbol_pins(path)


def test_views_need_all_three_files():
    result = run("views.pins", BLACKBOX, LEF)
    assert result.returncode != 0 and "usage" in result.stderr


# ----------------------------------------------------------------------------
# Gathered Touchstone views
# ----------------------------------------------------------------------------
# A run folder of signoff's form, with views of a matched 3 dB attenuator

def attenuator():
    frequency = skrf.Frequency.from_f(macro.SWEEP, unit="Hz")
    s = np.zeros((len(macro.SWEEP), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (-3 / 20)
    return skrf.Network(frequency=frequency, s=s, z0=50)


def run_folder(tmp_path):
    folder = tmp_path / "cicada"
    network = attenuator()
    block = [(frequency, noise.NoiseParameters(fmin=2.0, rn=25.0, yopt=1 / 50))
             for frequency in noise.NOISE_GRID]
    for corner in CORNERS:
        (folder / "spec" / "model_noise" / corner).mkdir(parents=True)
        for mode in VIEW_MODES:
            path = folder / "spec" / "model_noise" / corner / f"cicada_macro_{mode}_{corner}.s2p"
            macro.write_touchstone(path, network, block, [f"{mode} at {corner}"])
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS"}))
    return folder


def test_corners_come_from_the_locked_limits():
    assert gather.corners(CONFIG) == CORNERS


def test_gather_copies_the_sixteen_views(tmp_path):
    result = run("views.gather", CONFIG, run_folder(tmp_path), tmp_path / "views")
    assert result.returncode == 0, result.stderr
    assert sorted(VIEW_MODES) == ["hg", "lg", "mg", "wu"]
    assert len(list((tmp_path / "views").glob("cicada_macro_*.s2p"))) == 16


def test_gather_fails_on_a_missing_mid_view(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "model_noise" / "ff_cold" / "cicada_macro_mg_ff_cold.s2p").unlink()
    result = run("views.gather", CONFIG, folder, tmp_path / "views")
    assert result.returncode != 0 and "cicada_macro_mg_ff_cold.s2p is missing" in result.stderr


def test_gather_fails_on_a_missing_view(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "model_noise" / "ss_cold" / "cicada_macro_lg_ss_cold.s2p").unlink()
    result = run("views.gather", CONFIG, folder, tmp_path / "views")
    assert result.returncode != 0 and "cicada_macro_lg_ss_cold.s2p is missing" in result.stderr


def test_gather_fails_on_a_view_without_its_noise_block(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "spec" / "model_noise" / "ff_cold" / "cicada_macro_wu_ff_cold.s2p"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-len(noise.NOISE_GRID) - 1]) + "\n")
    result = run("views.gather", CONFIG, folder, tmp_path / "views")
    assert result.returncode != 0 and "no noise block" in result.stderr


def test_gather_fails_on_a_cut_noise_block(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "spec" / "model_noise" / "tt" / "cicada_macro_hg_tt.s2p"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-5]) + "\n")
    result = run("views.gather", CONFIG, folder, tmp_path / "views")
    assert result.returncode != 0 and "26 noise frequencies where the grid has 31" in result.stderr


def test_gather_needs_a_whole_run(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "report.json").unlink()
    result = run("views.gather", CONFIG, folder, tmp_path / "views")
    assert result.returncode != 0 and "holds no sign-off run" in result.stderr
