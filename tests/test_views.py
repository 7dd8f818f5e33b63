# ============================================================================
# test_views.py   blackbox pins against LEF pins
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

from views import pins

ROOT     = pathlib.Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases"
BLACKBOX = ROOT / "views" / "cicada_macro.sv"


def run(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# ----------------------------------------------------------------------------
# Blackbox
# ----------------------------------------------------------------------------

def test_blackbox_has_the_macro_pins():
    assert pins.blackbox_pins(BLACKBOX, "cicada_macro") == {
        "RFIN": "INPUT", "RFOUT": "OUTPUT", "HG": "INPUT", "WU": "INPUT", "IBIAS": "INPUT",
        "src": "INOUT", "VDD": "INOUT", "VSS": "INOUT"}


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
    result = run("views.pins", BLACKBOX, CASES / "views_macro_match.lef")
    assert result.returncode == 0, result.stderr
    assert "same 8 pins" in result.stdout and "8 of them with a direction" in result.stdout


def test_lef_without_directions_is_held_to_names():
    result = run("views.pins", BLACKBOX, CASES / "views_macro_bare.lef")
    assert result.returncode == 0, result.stderr
    assert "0 of them with a direction" in result.stdout


def test_differing_lef_fails_on_each_difference():
    result = run("views.pins", BLACKBOX, CASES / "views_macro_differ.lef")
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
    result = run("views.pins", BLACKBOX, lef)
    assert result.returncode != 0 and message in result.stderr


def test_lef_of_another_macro_fails(tmp_path):
    path = tmp_path / "other.lef"
    path.write_text((CASES / "views_macro_match.lef").read_text().replace("cicada_macro", "nokit_macro"))
    result = run("views.pins", BLACKBOX, path)
    assert result.returncode != 0 and "no MACRO cicada_macro" in result.stderr
