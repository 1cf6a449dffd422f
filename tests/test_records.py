# ==============================================================================
# test_records.py  collection of the model's table against code
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import records

CORNER = {"name": "ss_85", "process": "ss", "vdd": 1.62, "temp": 85}


def write_log(folder, skip=None, garble=None):
    lines = []
    for code in range(16):
        for key, value in ((f"core_ma_code{code}", 3 + code * 0.6), (f"s21_code{code}_db", 12 + code * 0.2),
                           (f"s11_code{code}_db", -15 - code), (f"nf_code{code}_db", 4 - code * 0.1)):
            if key == skip:
                continue
            lines.append(f"{key} = {'1.2.3' if key == garble else f'{value:.4f}'}")
    (folder / "ss_85").mkdir(parents=True)
    (folder / "ss_85" / "command.log").write_text("\n".join(lines) + "\n")


def test_a_whole_log_gives_one_row_a_code(tmp_path):
    write_log(tmp_path)
    rows = records.corner_rows(CORNER, runs=tmp_path)
    assert len(rows) == 16
    assert rows[15] == ["ss_85", "ss", "1.62", "85", "15", "12.0000", "15.0000", "-30.0000", "2.5000"]


@pytest.mark.parametrize("change", [{"skip": "nf_code7_db"}, {"garble": "s21_code3_db"}, None])
def test_a_short_garbled_or_missing_log_fails(tmp_path, change):
    if change is not None:
        write_log(tmp_path, **change)
    with pytest.raises(records.RecordError):
        records.corner_rows(CORNER, runs=tmp_path)
