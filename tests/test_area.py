# ============================================================================
# test_area.py   macro-to-leaves area ratio from sign-off reports
# ============================================================================

import json

import pytest

from views import area


def write_reports(folder, macro=63778, core=46818.63, driver=3145.5, load=3082.9, iso=238.25):
    reports = {
        "cicada_macro": {"cicada_macro.area_um2": macro, "cicada_load.area_um2": load,
                         "bias_iso.area_um2": iso, "cicada_macro.wiring_fF": 1.0},
        "cicada_core": {"cicada_core.area_um2": core},
        "mode_driver": {"mode_driver.area_um2": driver},
    }
    for config, figures in reports.items():
        (folder / config).mkdir()
        (folder / config / "report.json").write_text(json.dumps({"figures": figures}))


def test_compact_macro_passes(tmp_path, capsys):
    write_reports(tmp_path)
    macro, leaves, value = area.ratio(tmp_path)
    assert leaves == pytest.approx(53285.28)
    assert value == pytest.approx(1.1969, abs=1e-4)
    area.main([str(tmp_path)])
    assert "ratio 1.197" in capsys.readouterr().out


def test_loose_macro_fails(tmp_path):
    write_reports(tmp_path, macro=81543)
    with pytest.raises(SystemExit, match="more than 1.2"):
        area.main([str(tmp_path)])


def test_missing_report_fails(tmp_path):
    write_reports(tmp_path)
    (tmp_path / "mode_driver" / "report.json").unlink()
    with pytest.raises(area.AreaError, match="cannot read"):
        area.ratio(tmp_path)


def test_missing_leaf_figure_fails(tmp_path):
    write_reports(tmp_path)
    (tmp_path / "cicada_core" / "report.json").write_text(json.dumps({"figures": {}}))
    with pytest.raises(area.AreaError, match="no area figure for cicada_core"):
        area.ratio(tmp_path)


def test_garbled_report_fails(tmp_path):
    write_reports(tmp_path)
    (tmp_path / "cicada_macro" / "report.json").write_text("{\"figures\": ")
    with pytest.raises(area.AreaError, match="not a report"):
        area.ratio(tmp_path)
