# ==============================================================================
# test_datasheet_table.py : datasheet table generator
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "scripts" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)


def sign_off(build, config, lines):
    folder = build / "signoff" / config
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text("{}")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_rows_take_least_median_and_greatest(tmp_path):
    sign_off(tmp_path, "ossad", [
        "settle,ss_cold,240.3,ns,schematic", "settle,tt,170.1,ns,schematic",
        "settle,ff_hot,187.6,ns,schematic",
        "residual_offset,tt sample 2,0.30,mV,schematic", "residual_offset,tt sample 1,0.10,mV,schematic",
        "residual_offset,tt sample 3,0.20,mV,schematic", "residual_offset,ff_hot sample 4,0.74,mV,schematic",
    ])
    rows = {row[0]: row for row in datasheet_table.rows_of("ossad", tmp_path)}
    assert rows["settle"][1:6] == ["at most 300", "170.1", "170.1", "240.3", "ns"]
    assert rows["residual_offset"][2:5] == ["0.1", "0.2", "0.74"]
    assert rows["settle_200 (stretch)"][1:3] == ["at most 200", "not measured"]
    assert rows["model_agreement"][2] == "not measured"
    assert rows["noise_200 (stretch, own)"][1:3] == ["at most 200", "not measured"]
    assert rows["settle"][6] == "extracted core"
    assert rows["settle"][7].startswith("signoff run signoff/ossad.toml, ")


def test_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit, match="values.csv"):
        datasheet_table.rows_of("ossad", tmp_path)


def test_model_rows_need_every_figure(tmp_path):
    for corner in datasheet_table.CORNERS:
        folder = tmp_path / "signoff" / "ossad" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        names = [name for name, _, _ in datasheet_table.MODEL_FIGURES]
        if corner == "ff_hot":
            names.remove("model_q2")
        (folder / "command.log").write_text("".join(f"{name} = 1.5\n" for name in names))
    with pytest.raises(SystemExit, match="model_q2 at ff_hot"):
        datasheet_table.model_rows(tmp_path)
