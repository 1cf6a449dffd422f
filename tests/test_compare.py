# ==============================================================================
# test_compare.py  merged against full netlist figures
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "compare", Path(__file__).resolve().parents[1] / "tools" / "compare.py")
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)


def write(folder, netlist, text, bench="rf", corner="tt"):
    (folder / f"{netlist}.{bench}.{corner}.log").write_text(text)


def rows_by_name(folder, benches=("rf",), corners=("tt",)):
    return {row[2]: row for row in compare.compare(folder, benches, corners)}


def test_difference_is_merged_less_full(tmp_path):
    write(tmp_path, "merged", "s21_db = 15.00\nnf_db = 3.10\n")
    write(tmp_path, "full", "s21_db = 14.90\nnf_db = 3.11\n")
    rows = rows_by_name(tmp_path)
    assert rows["s21_db"][5] == pytest.approx(0.10)
    assert rows["s21_db"][6]
    assert rows["nf_db"][5] == pytest.approx(-0.01)
    assert not rows["nf_db"][6]


def test_sign_follows_the_order(tmp_path):
    write(tmp_path, "merged", "s21_db = 14.90\n")
    write(tmp_path, "full", "s21_db = 15.00\n")
    assert rows_by_name(tmp_path)["s21_db"][5] == pytest.approx(-0.10)


@pytest.mark.parametrize("name, under, over", [
    ("vdd_peak_v",             0.009,  0.011),
    ("mu_min_above_100mhz",    0.0009, 0.0011),
    ("s11_db",                 0.19,   0.21),
    ("package_nf_db",          0.019,  0.021),
    ("tran_gain_db",           0.019,  0.021),
])
def test_bounds_by_name(tmp_path, name, under, over):
    for step, expected in ((under, False), (over, True)):
        write(tmp_path, "merged", f"{name} = {1.0 + step}\n")
        write(tmp_path, "full", f"{name} = 1.0\n")
        assert rows_by_name(tmp_path)[name][6] is expected


def test_frequency_of_the_least_mu_has_no_bound(tmp_path):
    write(tmp_path, "merged", "mu_min_above_100mhz_ghz = 4.0\n")
    write(tmp_path, "full", "mu_min_above_100mhz_ghz = 0.1\n")
    assert not rows_by_name(tmp_path)["mu_min_above_100mhz_ghz"][6]


def test_every_bench_and_corner_is_read(tmp_path):
    for bench in ("rf", "stab"):
        for corner in ("tt", "ss_hot"):
            write(tmp_path, "merged", "mu_min = 1.01\n", bench, corner)
            write(tmp_path, "full", "mu_min = 1.00\n", bench, corner)
    rows = compare.compare(tmp_path, ("rf", "stab"), ("tt", "ss_hot"))
    assert [(row[0], row[1]) for row in rows] == [
        ("rf", "tt"), ("rf", "ss_hot"), ("stab", "tt"), ("stab", "ss_hot")]


def test_missing_log_fails(tmp_path):
    write(tmp_path, "merged", "s21_db = 15.0\n")
    with pytest.raises(compare.CompareError, match="missing"):
        compare.compare(tmp_path, ("rf",), ("tt",))


def test_garbled_figure_fails(tmp_path):
    write(tmp_path, "merged", "s21_db = 15.0\n")
    write(tmp_path, "full", "s21_db = nan\n")
    with pytest.raises(compare.CompareError, match="not finite"):
        compare.compare(tmp_path, ("rf",), ("tt",))


def test_log_without_figures_fails(tmp_path):
    write(tmp_path, "merged", "Using SPARSE 1.3 as Direct Linear Solver\n")
    write(tmp_path, "full", "s21_db = 15.0\n")
    with pytest.raises(compare.CompareError, match="no figure"):
        compare.compare(tmp_path, ("rf",), ("tt",))


def test_figure_in_one_log_only_fails(tmp_path):
    write(tmp_path, "merged", "s21_db = 15.0\nnf_db = 3.1\n")
    write(tmp_path, "full", "s21_db = 15.0\n")
    with pytest.raises(compare.CompareError, match="nf_db"):
        compare.compare(tmp_path, ("rf",), ("tt",))


def test_command_line_fails_on_a_missing_log(tmp_path, capsys):
    assert compare.main([str(tmp_path), "rf", "--corners", "tt"]) == 1
    assert "missing" in capsys.readouterr().err
