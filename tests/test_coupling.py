# ============================================================================
# test_coupling.py   coupling table of the extracted RF nets
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "coupling.py"
CASE   = ROOT / "tests" / "cases" / "coupling_core.spice"


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, timeout=30)


def rows(result):
    assert result.returncode == 0, result.stderr
    table = {}
    for line in result.stdout.splitlines()[1:]:
        fields = line.split()
        if fields[0] == "column":
            continue
        table[(fields[0], fields[1])] = [float(value) for value in fields[2:]]
    return table


def test_pairs_and_totals():
    table = rows(run(CASE))
    assert table[("gate", "casc")] == [pytest.approx(42.0)]
    assert table[("gate", "vss")] == [pytest.approx(12.5)]
    assert table[("gate", "total")] == [pytest.approx(54.5)]
    assert table[("casc", "out")] == [pytest.approx(10.0)]
    assert table[("casc", "total")] == [pytest.approx(52.0)]
    assert table[("out", "total")] == [pytest.approx(40.0)]


# A pair of RF nets appears once, and nets that touch none of them not at all.
def test_pairs_listed_once():
    table = rows(run(CASE))
    assert ("casc", "gate") not in table
    assert ("out", "casc") not in table
    assert not any(other == "src" and net == "out" for net, other in table)
    assert ("src", "vss") not in table


def test_columns_side_by_side():
    table = rows(run(CASE, CASE))
    assert table[("gate", "total")] == [pytest.approx(54.5)] * 2


def test_bad_value(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text("Cw0 gate vss 1.2x\n")
    result = run(netlist)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_no_capacitors(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n.end\n")
    result = run(netlist)
    assert result.returncode != 0
    assert "no capacitors" in result.stderr
