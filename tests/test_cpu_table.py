import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "cpu_table.py"
spec = importlib.util.spec_from_file_location("cpu_table", SCRIPT)
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)


def write_log(folder, bench, corner, text):
    path = folder / "spec" / bench / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_known_table(tmp_path):
    write_log(tmp_path, "ring", "tt", "f_low_ghz = 2.0\nring_cpu_s = 600\n")
    write_log(tmp_path, "ring", "ss", "ring_cpu_s = 120.0\n")
    write_log(tmp_path, "loop", "tt", "tune_cpu_s = 100\nloop_cpu_s = 1800\n")
    rows = cpu_table.signoff_runs(tmp_path)
    assert sorted(rows) == [("loop", "tt", 1800.0), ("ring", "ss", 120.0), ("ring", "tt", 600.0)]
    text, total = cpu_table.table(rows)
    assert total == pytest.approx(42.0)
    assert "| loop | tt | 30.0 |" in text


def test_fault_runs_are_counted_under_their_folder(tmp_path):
    write_log(tmp_path, "model", "tt", "model_cpu_s = 600\n")
    write_log(tmp_path / "faults" / "mirror", "model", "ss", "model_cpu_s = 300\n")
    rows = cpu_table.signoff_runs(tmp_path)
    assert sorted(rows) == [("faults/mirror/model", "ss", 300.0), ("model", "tt", 600.0)]
    assert cpu_table.table(rows)[1] == pytest.approx(15.0)


def test_a_fault_run_without_its_cpu_line_fails(tmp_path):
    write_log(tmp_path, "model", "tt", "model_cpu_s = 600\n")
    write_log(tmp_path / "faults" / "mirror", "model", "ss", "bw_min_mhz = 11\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.signoff_runs(tmp_path)


def test_a_bench_without_its_cpu_line_fails(tmp_path):
    write_log(tmp_path, "divider", "ff", "divider_miscounts = 0\ntune_cpu_s = 5\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.signoff_runs(tmp_path)


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.signoff_runs(tmp_path)
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_cpu_s("box_cpu_s = fast\n", "box")
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_cpu_s("box_cpu_s = nan\n", "box")
