# ============================================================================
# test_plot_datasheet.py   readers and measures of the datasheet plots
# ============================================================================

import importlib.util
import json
import pathlib

import numpy as np
import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "doc" / "plot_datasheet.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


# ----------------------------------------------------------------------------
# Reflection
# ----------------------------------------------------------------------------

def test_reflection_and_impedance_invert():
    assert plot.reflection(50 + 0j) == 0
    assert plot.reflection(150.0) == pytest.approx(0.5)
    assert plot.impedance(0.5j) == pytest.approx(50 * (1 + 0.5j) / (1 - 0.5j))


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def test_compression_case_reads(tmp_path):
    pin, gain = plot.read_compression(CASES / "datasheet_compression_hg.csv")
    assert plot.compression_point(pin, gain) == pytest.approx(-18.0, abs=0.1)


@pytest.mark.parametrize("text", [
    "",
    "pin_dbm,gain_db\n-30,18\n-20,17",
    "pin,gain\n-30,18\n-20,17\n-10,16\n",
    "pin_dbm,gain_db\n-30,18\n-20,x\n-10,16\n",
    "pin_dbm,gain_db\n-30,18\n-20\n-10,16\n",
    "pin_dbm,gain_db\n-30,18\n-40,17\n-10,16\n",
    "pin_dbm,gain_db\n-30,18\n-20,nan\n-10,16\n",
])
def test_compression_garbled_fails(tmp_path, text):
    path = tmp_path / "compression.csv"
    path.write_text(text)
    with pytest.raises(plot.InputError):
        plot.read_compression(path)


def test_compression_missing_fails(tmp_path):
    with pytest.raises(plot.InputError):
        plot.read_compression(tmp_path / "none.csv")


# ----------------------------------------------------------------------------
# Sweep tables
# ----------------------------------------------------------------------------

def test_table_reads_wrdata(tmp_path):
    path = tmp_path / "sweep_hg.dat"
    path.write_text(" frequency gain s11 \n 1e9 10 -5 \n 2e9 12 -20 \n 3e9 9 -6 \n")
    table = plot.read_table(path, ("frequency", "gain", "s11"))
    assert list(table["gain"]) == [10, 12, 9]
    assert list(table["s11"]) == [-5, -20, -6]


@pytest.mark.parametrize("text", [
    "",
    " frequency gain s11 \n 1e9 10 -5 \n 2e9 12",
    " frequency nf \n 1e9 10 \n 2e9 12 \n",
    " frequency gain s11 \n 1e9 10 -5 \n 2e9 12 \n",
    " frequency gain s11 \n 2e9 10 -5 \n 1e9 12 -6 \n",
    " frequency gain s11 \n 1e9 10 -5 \n",
])
def test_table_garbled_fails(tmp_path, text):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(plot.InputError):
        plot.read_table(path, ("frequency", "gain", "s11"))


# ----------------------------------------------------------------------------
# Model file
# ----------------------------------------------------------------------------

def test_model_case_reads():
    model = plot.read_model(CASES / "datasheet_model.json")
    assert model["fmin_db"] == 1.4
    assert abs(model["gamma_opt"]) == pytest.approx(0.78)
    assert len(model["ring"]) == 8
    source, nf = model["ring"][0]
    assert plot.fitted(model).figure_db(source) == pytest.approx(nf, abs=1e-3)


def _broken(tmp_path, change):
    data = json.loads((CASES / "datasheet_model.json").read_text())
    change(data)
    path = tmp_path / "datasheet_model.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda data: data["noise"].pop("rn_ohm"),
    lambda data: data.update(plane="source side of the gate coil"),
    lambda data: data["noise"].update(gamma_opt_deg=-78),
    lambda data: data["noise"].update(yopt_s=[0.004]),
    lambda data: data["noise"].update(fmin_db="1.4"),
    lambda data: data["noise"].update(ring=[]),
])
def test_model_garbled_fails(tmp_path, change):
    with pytest.raises(plot.InputError):
        plot.read_model(_broken(tmp_path, change))


def test_model_truncated_fails(tmp_path):
    path = tmp_path / "datasheet_model.json"
    path.write_text((CASES / "datasheet_model.json").read_text()[:200])
    with pytest.raises(plot.InputError):
        plot.read_model(path)


def test_model_wake_up_reads():
    model = plot.read_model(CASES / "datasheet_model.json", "wake_up")
    assert model["fmin_db"] == 2.9
    assert model["state"] == "wake-up"
    assert plot.read_model(CASES / "datasheet_model.json")["state"] == "high gain"


def test_model_without_wake_up_fails(tmp_path):
    with pytest.raises(plot.InputError):
        plot.read_model(_broken(tmp_path, lambda data: data.pop("wake_up")), "wake_up")


# ----------------------------------------------------------------------------
# Wake-up table and mode change
# ----------------------------------------------------------------------------

def wake_values(folder, skip=None):
    """values.csv files of the sign-off and datasheet runs, one value short at SKIP."""
    rows = {run: ["row,where,value,unit,netlist"] for run in plot.WAKE_SUFFIX}
    for index, (run, row, _, _) in enumerate(plot.WAKE_ROWS):
        for number, corner in enumerate(plot.CORNERS):
            if (row, corner) != skip:
                where = corner + plot.WAKE_SUFFIX[run]
                rows[run].append(f"{row},{where},{index + number / 10},dB,schematic")
    paths = []
    for run in ("signoff", "datasheet"):
        path = folder / f"{run}_values.csv"
        path.write_text("\n".join(rows[run]) + "\n")
        paths.append(path)
    return paths


def test_wake_table_fills_its_block(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"Intro.\n\n{plot.TABLE_START}\n\nold\n\n{plot.TABLE_END}\n\nAfter.\n")
    plot.write_wake_table(*wake_values(tmp_path), sheet)
    text = sheet.read_text()
    assert "\nold\n" not in text and text.startswith("Intro.") and text.endswith("After.\n")
    assert "   * - Figure (extracted macro)" in text
    assert "     - 1.30" in text and "     - 3.300" in text and "     - 5.300" in text


@pytest.mark.parametrize("missing", [("wu_nf", "ff_cold"), ("wake_m1", "tt")])
def test_wake_table_needs_every_corner(tmp_path, missing):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"{plot.TABLE_START}\n{plot.TABLE_END}\n")
    with pytest.raises(plot.InputError, match=f"{missing[0]} at {missing[1]}"):
        plot.write_wake_table(*wake_values(tmp_path, missing), sheet)


@pytest.mark.parametrize("text", [
    "Intro.\n",
    f"{plot.TABLE_END}\n{plot.TABLE_START}\n",
    f"{plot.TABLE_START}\n{plot.TABLE_END}\n{plot.TABLE_START}\n",
])
def test_wake_table_needs_one_block(tmp_path, text):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(text)
    with pytest.raises(plot.InputError, match="block"):
        plot.write_wake_table(*wake_values(tmp_path), sheet)
    assert sheet.read_text() == text


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit,netlist\nwake_gain,tt wu_level=1.0,17.2,dB",
    "row,where,value\nwake_gain,tt wu_level=1.0,17.2\n",
    "row,where,value,unit,netlist\nwake_gain,tt wu_level=1.0,high,dB,schematic\n",
    "row,where,value,unit,netlist\nwake_gain,tt wu_level=1.0,nan,dB,schematic\n",
])
def test_values_garbled_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(plot.InputError):
        plot.read_values(path)


def test_wake_change_plot_draws(tmp_path):
    folder = tmp_path / "settle" / "tt"
    folder.mkdir(parents=True)
    time = np.arange(0, 2.05e-6, 1e-9)
    high = (time >= 50e-9) & (time < 1.05e-6)
    current = np.where(high, 0.4, 3.4)
    lines = [" time wu wake spoil gate m1_ma"]
    lines += [f" {t:.9e} {1.8 * h} {1.8 * h} {1.8 * h} 0.7 {i}" for t, h, i in zip(time, high, current)]
    (folder / "settle.dat").write_text("\n".join(lines) + "\n")
    plot.plot_wake_change(tmp_path, tmp_path / "plots")
    assert (tmp_path / "plots" / "datasheet_wake_change.png").stat().st_size > 0


def write_power_down(folder, corners=plot.CORNERS):
    time = np.arange(0, 6.5e-6, 2e-9)
    on = (time < 0.5e-6) | ((time >= 2e-6) & (time < 3.5e-6)) | (time >= 5e-6)
    for corner in corners:
        run = folder / "pd" / corner
        run.mkdir(parents=True)
        lines = [" time en ibias gate m1_ma supply_ua"]
        lines += [f" {t:.9e} {1.8 * h} {0.79 if h else 1.8} {0.79 * h} {3.4 * h} {0.02}"
                  for t, h in zip(time, on)]
        (run / "pd.dat").write_text("\n".join(lines) + "\n")


def test_power_down_plot_draws(tmp_path):
    write_power_down(tmp_path)
    plot.plot_power_down(tmp_path, tmp_path / "plots")
    assert (tmp_path / "plots" / "datasheet_power_down.png").stat().st_size > 0


def test_power_down_plot_needs_every_corner(tmp_path):
    write_power_down(tmp_path, corners=("tt", "ss_hot", "ss_cold"))
    with pytest.raises(plot.InputError):
        plot.plot_power_down(tmp_path, tmp_path / "plots")
