# ============================================================================
# test_linearity.py   cubic term, compression and intercept known answers
# ============================================================================

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from linearity import record
from model.linearity import (Cubic, LinearityError, available_dbm, compression_point,
                             emf_amplitude, fit_compression, fit_describing, fit_sweep,
                             mode_plan, plan, read_table, stepped, worst_error_db)

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

CARRIER   = 2.44e9
PER_CYCLE = 16
COLUMNS   = ["time", "v(emf)", "v(xbed.xmixer.gate)"]

# y = 10 x - 40 x^3: A_IIP3 = sqrt(4/3 x 10/40) V, A_1dB = sqrt(0.145 x 10/40) V
A1, A3 = 10.0, -40.0


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (8 * 50 * 1e-3))


# ----------------------------------------------------------------------------
# Memoryless cubic
# ----------------------------------------------------------------------------

def test_textbook_points():
    cubic = Cubic(A1, A3)
    assert cubic.amplitude_iip3() == pytest.approx(math.sqrt(1 / 3), rel=1e-9)
    assert cubic.amplitude_1db() == pytest.approx(math.sqrt(0.145 / 4), rel=1e-3)
    assert cubic.iip3_dbm() == pytest.approx(dbm(math.sqrt(1 / 3)), abs=1e-9)
    assert cubic.p1db_dbm() == pytest.approx(dbm(math.sqrt(0.145 / 4)), abs=0.01)
    assert cubic.iip3_dbm() - cubic.p1db_dbm() == pytest.approx(9.64, abs=0.01)


def test_drive_refers_the_points_to_the_source():
    cubic = Cubic(A1, A3)
    assert cubic.iip3_dbm(drive=2.0) == pytest.approx(cubic.iip3_dbm() - 6.0206, abs=1e-4)
    assert cubic.p1db_dbm(drive=0.5) == pytest.approx(cubic.p1db_dbm() + 6.0206, abs=1e-4)


def test_inverting_cubic_has_points():
    assert Cubic(-A1, -A3).iip3_dbm() == pytest.approx(Cubic(A1, A3).iip3_dbm())


@pytest.mark.parametrize("a1, a3", [(A1, -A3), (-A1, A3), (A1, 0.0), (0.0, A3), (A1, math.nan)])
def test_expanding_or_empty_cubic_fails(a1, a3):
    with pytest.raises(LinearityError):
        Cubic(a1, a3).p1db_dbm()
    with pytest.raises(LinearityError):
        Cubic(a1, a3).iip3_dbm()


def test_levels_round_trip():
    assert emf_amplitude(-40) == pytest.approx(6.3246e-3, rel=1e-4)
    assert available_dbm(emf_amplitude(-12.5)) == pytest.approx(-12.5)


def test_dc_sweep_terms():
    voltage = np.linspace(0.70, 0.86, 81)
    bias = 0.78
    current = 3.4e-3 + 0.041 * (voltage - bias) + 0.16 * (voltage - bias) ** 2 - 0.05 * (voltage - bias) ** 3
    cubic = fit_sweep(bias, voltage, current)
    assert cubic.a1 == pytest.approx(0.041, rel=1e-6)
    assert cubic.a3 == pytest.approx(-0.05, rel=1e-6)
    with pytest.raises(LinearityError, match="expands"):
        fit_sweep(bias, voltage, 2 * 3.4e-3 - current + 0.082 * (voltage - bias)).p1db_dbm()
    with pytest.raises(LinearityError, match="outside"):
        fit_sweep(0.9, voltage, current)


# ----------------------------------------------------------------------------
# Stepped single tone
# ----------------------------------------------------------------------------

def one_tone(levels, function):
    count, cycles = int(levels["levels"]), int(levels["cycles"])
    samples = count * cycles * PER_CYCLE + 1
    time = np.arange(samples) / (PER_CYCLE * CARRIER)
    step = np.minimum(np.floor(time * CARRIER / cycles + 1e-9), count - 1)
    amplitude = emf_amplitude(levels["start_dbm"] + step * levels["step_db"])
    emf = amplitude * np.sin(2 * np.pi * CARRIER * time)
    return {"time": time, "v(emf)": emf, "v(xbed.xmixer.gate)": 0.6 + function(emf) / 2}


LEVELS = {"carrier": CARRIER, "start_dbm": -40.0, "step_db": 1.0, "levels": 41,
          "cycles": 6, "settle": 2}


def test_fit_recovers_the_cubic():
    pin, gain = stepped(one_tone(LEVELS, lambda x: A1 * x + A3 * x ** 3), LEVELS, *COLUMNS[1:])
    low = pin <= -12
    cubic = fit_describing(emf_amplitude(pin[low]), gain[low])
    assert cubic.a1 == pytest.approx(A1, rel=1e-6)
    assert cubic.a3 == pytest.approx(A3, rel=1e-4)


def test_swept_compression_matches_the_cubic():
    pin, gain = stepped(one_tone(LEVELS, lambda x: A1 * x + A3 * x ** 3), LEVELS, *COLUMNS[1:])
    measured = compression_point(pin, 20 * np.log10(gain))
    assert measured == pytest.approx(Cubic(A1, A3).p1db_dbm(), abs=0.05)


def test_expanding_sweep_fails():
    pin, gain = stepped(one_tone(LEVELS, lambda x: A1 * x - A3 * x ** 3), LEVELS, *COLUMNS[1:])
    with pytest.raises(LinearityError, match="less than 1 dB"):
        compression_point(pin, 20 * np.log10(gain))
    with pytest.raises(LinearityError, match="expands"):
        fit_describing(emf_amplitude(pin[:20]), gain[:20]).p1db_dbm()


# ----------------------------------------------------------------------------
# Cubic through compression
# ----------------------------------------------------------------------------

def test_compression_fit_recovers_the_cubic():
    pin, gain = stepped(one_tone(LEVELS, lambda x: A1 * x + A3 * x ** 3), LEVELS, *COLUMNS[1:])
    cubic = fit_compression(emf_amplitude(pin), gain)
    assert cubic.a3 == pytest.approx(A3, rel=2e-3)
    assert cubic.p1db_dbm() == pytest.approx(Cubic(A1, A3).p1db_dbm(), abs=0.01)


# Only the level 1 dB down lies in the fit, so the cubic passes through it.
def test_compression_fit_meets_a_known_point():
    gain = 10 ** (np.array([10.0, 9.0, 7.0]) / 20)
    cubic = fit_compression(emf_amplitude([-30.0, 0.0, 5.0]), gain)
    assert cubic.a1 == pytest.approx(gain[0])
    assert cubic.p1db_dbm() == pytest.approx(0.0, abs=1e-9)


# A flat stretch ahead of compression: the small-signal cubic is 10 dB early.
def test_compression_fit_follows_a_flat_stretch():
    pin = np.arange(-34.0, 7.0, 2.0)
    drop_db = np.interp(pin, [-34, -12, -2, 0, 6], [0, -0.55, -0.65, -1.0, -3.0])
    gain = 10 ** (drop_db / 20)
    measured = compression_point(pin, drop_db)
    assert fit_compression(emf_amplitude(pin), gain).p1db_dbm() == pytest.approx(measured, abs=1.5)
    small = pin <= -20
    assert fit_describing(emf_amplitude(pin[small]), gain[small]).p1db_dbm() < measured - 5


def test_compression_fit_needs_the_1db_point():
    with pytest.raises(LinearityError, match="do not reach"):
        fit_compression(emf_amplitude([-30.0, -20.0, -10.0]), 10 ** (np.array([10.0, 9.8, 9.2]) / 20))


@pytest.mark.parametrize("amplitudes, gains, message", [
    ([], [], "three levels"),
    ([0.01, 0.1], [3.0, 2.0], "three levels"),
    ([0.01, 0.1, 0.3], [3.0, 2.0], "three levels"),
    ([0.01, math.nan, 0.3], [3.0, 2.9, 2.0], "not finite"),
    ([0.01, 0.3, 0.1], [3.0, 2.9, 2.0], "rise"),
    ([0.01, 0.1, 0.3], [3.0, -2.9, 2.0], "positive"),
])
def test_compression_fit_fails_on_bad_levels(amplitudes, gains, message):
    with pytest.raises(LinearityError, match=message):
        fit_compression(amplitudes, gains)


@pytest.mark.parametrize("deviations", [(-0.5, 0.2), (0.2, -0.5)])
def test_fit_error_takes_the_worst_level(deviations):
    gains = 10 ** (np.array([0.0, *deviations]) / 20)
    assert worst_error_db(Cubic(1.0, 0.0), [0.01, 0.1, 0.2], gains) == pytest.approx(0.5)


def test_level_off_its_plan_fails():
    waves = one_tone(LEVELS, lambda x: A1 * x)
    waves["v(emf)"] = waves["v(emf)"] * 1.02
    with pytest.raises(LinearityError, match="planned"):
        stepped(waves, LEVELS, *COLUMNS[1:])


def test_short_waves_fail():
    waves = {name: values[:-PER_CYCLE] for name, values in one_tone(LEVELS, lambda x: x).items()}
    with pytest.raises(LinearityError, match="end before"):
        stepped(waves, LEVELS, *COLUMNS[1:])


def test_compression_point_reads_between_levels():
    assert compression_point([-30, -20, -10, 0], [20.0, 20.0, 19.5, 18.5]) == pytest.approx(-5.0)
    assert compression_point([-30, -20, -10, 0], [20.0, 19.2, 18.9, 18.5]) == pytest.approx(-40 / 3)
    with pytest.raises(LinearityError, match="rise"):
        compression_point([-30, -10, -20], [20.0, 19.5, 18.5])


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------

TONES = {"carrier": CARRIER, "window": 24, "start_dbm": -40.0, "step_db": 5.0,
         "levels": 3, "settle": 4}


def two_tone(function, extra=lambda time: 0.0):
    window, settle = int(TONES["window"]), int(TONES["settle"])
    span = settle + window
    count = int(TONES["levels"])
    time = np.arange(count * span * PER_CYCLE + 1) / (PER_CYCLE * CARRIER)
    step = np.minimum(np.floor(time * CARRIER / span + 1e-9), count - 1)
    amplitude = emf_amplitude(TONES["start_dbm"] + step * TONES["step_db"])
    spacing = CARRIER / window
    emf = amplitude * (np.sin(2 * np.pi * (CARRIER - spacing) * time)
                       + np.sin(2 * np.pi * (CARRIER + spacing) * time))
    return {"time": time, "v(emf)": emf, "v(xbed.xmixer.gate)": function(emf) + extra(time)}


def test_two_tone_intercept_of_the_cubic():
    rows = record.intermodulation(two_tone(lambda x: A1 * x + A3 * x ** 3), TONES, *COLUMNS[1:])
    found = record.intercept(rows)
    assert found["iip3_dbm"] == pytest.approx(Cubic(A1, A3).iip3_dbm(), abs=0.05)
    assert found["im3_slope_min"] == pytest.approx(3.0, abs=0.02)
    assert found["im3_slope_max"] == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("side", [-3, 3])
def test_two_tone_takes_the_larger_product(side):
    spacing = CARRIER / TONES["window"]
    spur = lambda time: 1e-3 * np.sin(2 * np.pi * (CARRIER + side * spacing) * time)
    rows = record.intermodulation(two_tone(lambda x: A1 * x + A3 * x ** 3, spur), TONES, *COLUMNS[1:])
    assert rows[0, 2] == pytest.approx(-60.0, abs=0.1)


def test_two_tone_levels_must_rise():
    with pytest.raises(LinearityError, match="rise"):
        record.intercept([[-30, -20, -80], [-35, -25, -95]])


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("linearity_waves_truncated.dat", "ends mid-line"),
    ("linearity_waves_garbled.dat",   "not a number"),
    ("linearity_waves_absent.dat",    "cannot read"),
])
def test_wave_reader_fails_on_case(name, message):
    with pytest.raises(LinearityError, match=message):
        read_table(CASES / name, COLUMNS, uniform=True)


def test_wave_reader_checks_the_header():
    with pytest.raises(LinearityError, match="header"):
        read_table(CASES / "linearity_waves_garbled.dat", ["time", "v(emf)", "v(gate)"])


def test_decks_hold_their_plans():
    assert plan(ROOT / "linearity" / "compression_hg.sp")["levels"] == 21
    assert mode_plan(ROOT / "benches" / "model" / "cubic.sp", "hg")["levels"] == 4
    assert mode_plan(ROOT / "benches" / "model" / "cubic.sp", "lg")["step_db"] == 2
    assert record.two_tone_plan(ROOT / "linearity" / "iip3.sp")["window"] == 96
    assert record.two_tone_plan(ROOT / "linearity" / "iip3_wu.sp")["start_dbm"] == -45
    assert plan(ROOT / "linearity" / "compression_wu.sp")["levels"] == 22
    with pytest.raises(LinearityError, match="no .param"):
        record.two_tone_plan(ROOT / "linearity" / "two_tone.spice")
    with pytest.raises(LinearityError, match="no .param"):
        plan(ROOT / "linearity" / "compression.spice")


def test_record_fails_without_its_waves(tmp_path):
    result = subprocess.run([sys.executable, "-m", "linearity.record", "compression",
                             "linearity/compression_hg.sp"], cwd=ROOT, capture_output=True,
                            text=True, timeout=30, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "compression.csv").exists()


# ----------------------------------------------------------------------------
# Model against transient
# ----------------------------------------------------------------------------

def values_file(folder, rows, header="row,where,value,unit,netlist"):
    path = folder / "values.csv"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


AGREED = ["p1db_lg,tt,-1.0,dBm,extracted", "p1db_lg_transient,tt,-0.5,dBm,extracted",
          "iip3_hg,tt,-0.5,dBm,extracted", "iip3_hg_transient,tt,-0.8,dBm,extracted"]


@pytest.mark.parametrize("model", [(-2.0, -0.4), (-0.4, -2.0)])
def test_agreement_takes_the_worst_corner(tmp_path, model):
    rows = AGREED[2:] + [f"p1db_lg,ss_hot,{model[0]},dBm,extracted",
                         f"p1db_lg,ff_cold,{model[1]},dBm,extracted",
                         "p1db_lg_transient,ss_hot,-0.9,dBm,extracted",
                         "p1db_lg_transient,ff_cold,-0.9,dBm,extracted"]
    found = record.agreement(record.read_values(values_file(tmp_path, rows)))
    worst = found["p1db_lg"]["worst"]
    assert worst == ("ss_hot" if model[0] == -2.0 else "ff_cold")
    assert found["p1db_lg"]["differences"][worst] == pytest.approx(-1.1)
    assert found["iip3_hg"]["differences"]["tt"] == pytest.approx(0.3)


def test_compare_fails_past_its_bound(tmp_path, capsys):
    assert record.compare([values_file(tmp_path, AGREED)]) == 0
    far = AGREED[:3] + ["iip3_hg_transient,tt,-1.1,dBm,extracted"]
    assert record.compare([values_file(tmp_path, far)]) == 1
    assert "outside 0.5 dB" in capsys.readouterr().out


@pytest.mark.parametrize("rows, header, message", [
    (AGREED[:3], None, "no value of iip3_hg_transient at tt"),
    (AGREED[1:], None, "no value of p1db_lg"),
    (AGREED + ["p1db_lg,tt,-1.0,dBm,extracted"], None, "repeated"),
    (AGREED[:3] + ["iip3_hg_transient,tt,low,dBm,extracted"], None, "not a number"),
    (AGREED[:3] + ["iip3_hg_transient,tt,-0.8"], None, "fields"),
    (AGREED, "row,where,value", "header"),
])
def test_values_must_be_whole(tmp_path, rows, header, message):
    path = values_file(tmp_path, rows, header or "row,where,value,unit,netlist")
    with pytest.raises(LinearityError, match=message):
        record.agreement(record.read_values(path))


def test_values_cut_short_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\np1db_lg,tt,-1.0,dB")
    with pytest.raises(LinearityError, match="ends mid-line"):
        record.read_values(path)


def test_expansion_takes_the_peak():
    found = record.expansion(np.array([-40.0, -30.0, -20.0, -10.0]), np.array([17.0, 17.5, 20.0, 16.0]))
    assert found == {"expansion_db": pytest.approx(3.0), "expansion_dbm": -20.0}
