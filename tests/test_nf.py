# ============================================================================
# test_nf.py   noise figure measure and its known answer
# ============================================================================

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT    = pathlib.Path(__file__).resolve().parent.parent
MEASURE = ROOT / "benches" / "nf.py"
CASES   = ROOT / "tests" / "cases"


def measure(*arguments, env=None):
    return subprocess.run([sys.executable, str(MEASURE), *map(str, arguments)],
                          capture_output=True, text=True, timeout=30, env=env)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def write(folder, text, name="run.log"):
    path = folder / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def simulate(folder, temp):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (CASES / "attenuator_noise.sp").read_text()
    assert ".temp 85\n" in deck
    write(folder, deck.replace(".temp 85\n", f".temp {temp}\n"), "attenuator_noise.sp")
    with open(folder / "run.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "attenuator_noise.sp"], cwd=folder,
                             stdin=subprocess.DEVNULL, stdout=log,
                             stderr=subprocess.STDOUT, timeout=60)
    assert run.returncode == 0, (folder / "run.log").read_text()
    return figures(measure(folder / "run.log"))


# F = 1 + (L - 1) T / T0 for a matched attenuator of loss L at temperature T.
def test_attenuator_at_85c(tmp_path):
    nf_db = simulate(tmp_path, "85")["nf_db"]
    assert nf_db == pytest.approx(3.49, abs=0.01)
    assert nf_db - 3.01 > 0.4


def test_attenuator_at_t0(tmp_path):
    assert simulate(tmp_path, "16.85") == pytest.approx({"nf_db": 3.01}, abs=0.01)


# ----------------------------------------------------------------------------
# Hand-written logs
# ----------------------------------------------------------------------------

# inoise_zs35 is 4kT0Rs at 35 ohm, so F = 2 there.
PAIRS = {
    "50":   "inoise_50 = 9.944655e-10\nrsource_50 = 5.000000e+01\n",
    "zs35": "inoise_zs35 = 7.486945e-10\nrsource_zs35 = 35\n",
}
EXPECTED = {"nf_db": 3.4928, "nf_zs35_db": 3.0103}


@pytest.mark.parametrize("order", [["50", "zs35"], ["zs35", "50"]])
def test_tags_in_either_order(tmp_path, order):
    text = "Circuit: noise\n" + "".join(PAIRS[tag] for tag in order) + "Note: done\n"
    assert figures(measure(write(tmp_path, text))) == pytest.approx(EXPECTED, abs=1e-4)


def test_signoff_dir_default(tmp_path):
    write(tmp_path, PAIRS["50"])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures(measure(env=environment)) == pytest.approx({"nf_db": 3.4928}, abs=1e-4)


BAD_LOGS = {
    "no tag 50":           PAIRS["zs35"],
    "inoise alone":        PAIRS["50"] + "inoise_zs35 = 1e-9\n",
    "rsource alone":       PAIRS["50"] + "rsource_zs35 = 35\n",
    "noise not a number":  "inoise_50 = 1.2e-9x\nrsource_50 = 50\n",
    "empty value":         "inoise_50 =\nrsource_50 = 50\n",
    "complex value":       "inoise_50 = 1e-9,0\nrsource_50 = 50\n",
    "unit suffix":         "inoise_50 = 1e-9\nrsource_50 = 50k\n",
    "zero resistance":     "inoise_50 = 1e-9\nrsource_50 = 0\n",
    "negative resistance": "inoise_50 = 1e-9\nrsource_50 = -50\n",
    "infinite resistance": "inoise_50 = 1e-9\nrsource_50 = inf\n",
    "negative noise":      "inoise_50 = -1e-9\nrsource_50 = 50\n",
    "nan noise":           "inoise_50 = nan\nrsource_50 = 50\n",
    "infinite noise":      "inoise_50 = inf\nrsource_50 = 50\n",
    "inoise twice":        PAIRS["50"] + "inoise_50 = 1e-9\n",
    "rsource twice":       PAIRS["50"] + "rsource_50 = 50\n",
    "empty log":           "",
}


def assert_fails(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert result.stdout == ""


@pytest.mark.parametrize("case", BAD_LOGS)
def test_bad_log(tmp_path, case):
    assert_fails(measure(write(tmp_path, BAD_LOGS[case])))


# A cut inside a number can leave a float that still parses (1.234e-0).
@pytest.mark.parametrize("end", ["inoise_50 = 9.944655e-1", "rsource_50 = 5", "rsource_zs3"])
def test_truncated_log(tmp_path, end):
    text = PAIRS["zs35"] + PAIRS["50"]
    cut = text.index(end) + len(end)
    assert_fails(measure(write(tmp_path, text[:cut])))


def test_missing_file(tmp_path):
    assert_fails(measure(tmp_path / "run.log"))


def test_no_log_named(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    assert_fails(measure(env=environment))
