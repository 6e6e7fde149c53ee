import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402

CONFIG = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"
about = "Gain"

[[spec]]
name = "offset"
figure = "model.offset_lsb"
max = 0.5
unit = "LSB"
samples = 4
about = "Offset"
"""


def run_folder(tmp_path, values):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (tmp_path / "spec/table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        "| Gain | at least 50 | 52 | dB | ss_cold | 52 | 61 | met on the extracted layout |\n")
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    return config


@pytest.mark.parametrize("order", [0, 1])
def test_min_typ_max_in_either_order(tmp_path, order):
    lines = ["gain,ss_cold,52,dB,extracted", "gain,tt,61,dB,extracted", "gain,ff_hot,57,dB,extracted"]
    config = run_folder(tmp_path, "\n".join(lines if order == 0 else lines[::-1]) + "\n")
    text = datasheet_table.table([config], tmp_path / "spec/values.csv", tmp_path / "spec/table.md")
    row = [line for line in text.splitlines() if line.startswith("| gain |")][0]
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[3:6] == ["52", "61", "61"]
    assert cells[7] == "52 dB (ss_cold)"
    assert cells[8] == "extracted"


def test_model_rows_name_the_model(tmp_path):
    config = run_folder(tmp_path, "offset,tt sample 1,0.1,LSB,extracted\noffset,tt sample 2,0.3,LSB,schematic\n")
    text = datasheet_table.table([config], tmp_path / "spec/values.csv", tmp_path / "spec/table.md")
    row = [line for line in text.splitlines() if line.startswith("| offset |")][0]
    assert "model, blocks: extracted and schematic" in row
    assert "| 0.1 | 0.2 | 0.3 |" in row
    assert "not measured" in row


def test_garbled_value_fails(tmp_path):
    config = run_folder(tmp_path, "gain,tt,sixty,dB,extracted\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table([config], tmp_path / "spec/values.csv", tmp_path / "spec/table.md")


def test_missing_run_fails(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text(f"{datasheet_table.MARK_BEGIN}\n{datasheet_table.MARK_END}\n")
    assert datasheet_table.main([str(tmp_path / "nothing"), str(document), "--config", str(tmp_path / "c.toml")]) == 1


def test_drawn_cells_are_named(tmp_path):
    config = run_folder(tmp_path, "gain,tt,61,dB,schematic\n")
    (tmp_path / "spec/ac/tt").mkdir(parents=True)
    (tmp_path / "spec/ac/tt/cells.spice").write_text(".subckt amp a b\n.ends\n.subckt bias c\n.ends\n")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists/amp.spice").write_text("")
    (tmp_path / "netlists/bias.schematic.spice").write_text("")
    text = datasheet_table.table([config], tmp_path / "spec/values.csv", tmp_path / "spec/table.md", run=tmp_path)
    assert "extracted amp, other cells schematic" in text
