"""CPU minutes of the benches of a sign-off run"""

import pytest

from doorail import cpu_report


def write(folder, relative, text):
    path = folder / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_runs_add_up_by_bench(tmp_path):
    write(tmp_path, "psr/tt/command.log", "rejection_db = 20\ncpu_min = 4.5\n")
    write(tmp_path, "psr/ss/command.log", "cpu_min = 1.5\n")
    write(tmp_path, "duty/tt/command.log", "cpu_min = 2\n")
    runs = cpu_report.collect(tmp_path)
    assert runs == {"psr": [1.5, 4.5], "duty": [2.0]}
    lines = cpu_report.report(runs)
    assert lines[0].startswith("psr") and "6.0 CPU minutes" in lines[0]
    assert lines[1].startswith("duty")
    assert lines[-1].startswith("sum") and "8.0 CPU minutes" in lines[-1]


def test_a_run_without_the_line_is_reported(tmp_path):
    write(tmp_path, "loop/tt/command.log", "loop: ngspice failed\n")
    write(tmp_path, "loop/ss/command.log", "cpu_min = 3\n")
    lines = cpu_report.report(cpu_report.collect(tmp_path))
    assert "1 without a cpu_min line" in lines[0]


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu_report.collect(tmp_path / "absent")
    with pytest.raises(FileNotFoundError):
        cpu_report.collect(tmp_path)
