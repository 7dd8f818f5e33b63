# ============================================================================
# test_model_bench.py   the model's two benches and their rows
# ============================================================================

import pathlib
import tomllib

import pytest

from model import bench

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "cicada.toml"
LIMITS = ROOT / "signoff" / "cicada.limits.toml"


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
                        lambda *arguments: ({"rx_nf_db": 3.0, "nf50_model_db": 2.0}, {}, []))
    monkeypatch.setattr(bench, "low_gain", lambda *arguments: ({"lg_nf50_model_db": 7.0}, {}))
    monkeypatch.setattr(bench, "wake_up", lambda *arguments: ({"wu_rx_nf_db": 6.0}, {}))
    figures, record = bench.noise_part(None, None)
    assert figures == {"rx_nf_db": 3.0, "nf50_model_db": 2.0, "gain_model_db": 18.0,
                       "lg_nf50_model_db": 7.0, "wu_rx_nf_db": 6.0}
    assert set(record) == {"noise", "low_gain", "wake_up", "board_source_impedance_ohm"}


def test_unknown_part_stops():
    with pytest.raises(SystemExit):
        bench.main(["all"])
