# ============================================================================
# test_model_bench.py   the model's two benches and their rows
# ============================================================================

import pathlib
import tomllib

import pytest

from model import bench, macro, noise, runs
from model.board import DESIGN, Board

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "cicada.toml"
LIMITS = ROOT / "signoff" / "cicada.limits.toml"
CASES  = ROOT / "tests" / "cases"


def parts():
    """The model part that each command bench of the specification runs."""
    found = {}
    for entry in tomllib.loads(CONFIG.read_text())["bench"]:
        words = entry.get("command", "").split()
        if words[:3] == ["python3", "-m", "model.bench"]:
            found[entry["name"]] = words[3:]
    return found


def rows():
    for path in (CONFIG, LIMITS):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            yield row["name"], row["figure"].split(".")[0]


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_each_bench_names_one_part():
    found = parts()
    assert sorted(found) == ["model", "model_noise"]
    assert all(len(words) == 1 and words[0] in bench.PARTS for words in found.values())


def test_rows_sit_on_their_part():
    found = parts()
    benches = dict(rows())
    assert found[benches["rx_nf"]] == ["noise"]
    assert found[benches["view_error"]] == ["noise"]
    for name in ("p1db_lg", "model_gain", "iip3_hg"):
        assert found[benches[name]] == ["linearity"]


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

# The noise part must never reach the cubic transient, which a fault on
# rx_nf would otherwise rerun at every corner.
def test_noise_part_runs_no_cubic(monkeypatch):
    def cubic(corner):
        raise AssertionError("the noise part ran the cubic")

    monkeypatch.setattr(bench.linearity, "figures", cubic)
    monkeypatch.setattr(bench.macro, "networks", lambda corner: {"hg": None})
    monkeypatch.setattr(bench.macro, "mixer", lambda corner: None)
    monkeypatch.setattr(bench.noise, "board_centre", lambda board: 50 + 0j)
    monkeypatch.setattr(bench, "chain_gain_db", lambda *arguments: 18.0)
    monkeypatch.setattr(bench, "noise_figures",
                        lambda *arguments: ({"rx_nf_db": 3.0, "nf50_model_db": 2.0,
                                             "gate_resistance_ohm": 2.6}, {}, []))
    monkeypatch.setattr(bench, "mid_gain", lambda *arguments: ({"mg_nf50_model_db": 2.5}, {}, None))
    monkeypatch.setattr(bench, "low_gain", lambda *arguments: ({"lg_nf50_model_db": 7.0}, {}, None))
    monkeypatch.setattr(bench, "wake_up", lambda *arguments: ({"wu_rx_nf_db": 6.0}, {}, None))
    monkeypatch.setattr(bench, "write_views", lambda *arguments: {"view_error_db": 0.0})
    figures, record = bench.noise_part(None, None)
    assert figures == {"rx_nf_db": 3.0, "nf50_model_db": 2.0, "gate_resistance_ohm": 2.6,
                       "gain_model_db": 18.0, "mg_nf50_model_db": 2.5, "lg_nf50_model_db": 7.0,
                       "wu_rx_nf_db": 6.0, "view_error_db": 0.0}
    assert set(record) == {"noise", "mid_gain", "low_gain", "wake_up", "board_source_impedance_ohm"}


def test_unknown_part_stops():
    with pytest.raises(SystemExit):
        bench.main(["all"])


# ----------------------------------------------------------------------------
# Touchstone views
# ----------------------------------------------------------------------------
# The views of tests/cases/twoport_rc.s2p with known noise parameters, in a
# corner of signoff's form made in a temporary folder.

KNOWN = noise.NoiseParameters(fmin=1.35, rn=40.0, yopt=1 / (30 + 20j))


def case_views(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    corner = runs.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path / "run"),
                          "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                          "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                          "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
    board = Board.from_fixtures()
    mixer = macro.Mixer.read(CASES / "twoport_mixer.dat")
    network = macro.read_touchstone(CASES / "twoport_rc.s2p")
    band = [(frequency, KNOWN) for frequency in noise.NOISE_GRID]
    nf50_db = float(noise.db(noise.through(board.abcd(DESIGN), KNOWN, corner.kelvin))[0])
    view = bench.View(network, band, nf50_db, bench.chain_gain_db(network, mixer, board))
    return corner, board, mixer, {mode: view for mode in bench.VIEW_MODES}


def test_views_come_back_from_their_files(tmp_path):
    corner, board, mixer, views = case_views(tmp_path)
    figures = bench.write_views(corner, board, mixer, views, 2.62)

    assert set(figures) == {f"view_{mode}_{kind}_error_db" for mode in ("hg", "mg", "lg", "wu")
                            for kind in ("gain", "nf")} | {"view_error_db"}
    assert figures["view_error_db"] < 1e-5
    assert len(list(corner.folder.glob("cicada_macro_*_tt.s2p"))) == 4
    text = corner.path("cicada_macro_hg_tt.s2p").read_text()
    assert "! Reference impedance 50 ohm at both ports" in text
    assert ("! Bias: VDD 1.8 V through the bond wire, EN high, IBIAS from a pfet mirror leg "
            "copying 100 uA, 27 C") in text
    mid = corner.path("cicada_macro_mg_tt.s2p").read_text()
    assert "! cicada_macro mg: mid gain, HG low, MG high and WU low, corner tt" in mid
    back = macro.read_touchstone(corner.path("cicada_macro_mg_tt.s2p"), noise_grid=noise.NOISE_GRID)
    assert back.noisy


# A writer that leaves Rn in ohm, where Touchstone 1 wants it over 50 ohm
def test_view_error_shows_rn_left_in_ohm(tmp_path, monkeypatch):
    corner, board, mixer, views = case_views(tmp_path)
    write = macro.write_touchstone

    def unscaled(path, network, block, comments):
        write(path, network, block, comments)
        lines = path.read_text().splitlines()
        start = len(lines) - len(block)
        for index in range(start, len(lines)):
            fields = lines[index].split()
            fields[4] = f"{float(fields[4]) * 50:.6f}"
            lines[index] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")

    monkeypatch.setattr(bench.macro, "write_touchstone", unscaled)
    figures = bench.write_views(corner, board, mixer, views, 2.62)
    assert figures["view_hg_gain_error_db"] < 1e-5
    assert figures["view_error_db"] > 1.0
