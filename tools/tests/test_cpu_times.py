import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import cpu_times  # noqa: E402


def run_folder(root, name, files, record=None, start=1000.0):
    folder = root / "spec" / name
    folder.mkdir(parents=True)
    for index, (file, offset) in enumerate(files.items()):
        path = folder / file
        path.write_text("x\n")
        os.utime(path, (start + offset, start + offset))
    if record is not None:
        path = folder / cpu_times.RECORD
        path.write_text(record)
        os.utime(path, (start, start))
    return folder


def test_known_answer(tmp_path, capsys):
    run_folder(tmp_path, "harvest/tt", {"a.sp": 0, "a.log": 600}, "h01_staircase 90\nh02_code9 30\n")
    run_folder(tmp_path, "rail/tt", {"rail.sp": 0, "rail.log": 120}, start=1600.0)
    cpu_times.main(["cpu_times.py", str(tmp_path)])
    out = capsys.readouterr().out
    assert "harvest/tt" in out and "10.0" in out and "2.0" in out
    rail = next(line for line in out.splitlines() if line.startswith("rail/tt"))
    assert rail.split()[-1] == "-"
    assert "spec check from first to last file: 12.0 min" in out
    assert "recorded ngspice processor time: 2.0 min" in out


@pytest.mark.parametrize("record", ["h01_staircase ninety\n", "h01_staircase 90 s\n", "h01\n"])
def test_garbled_record_fails(tmp_path, record):
    run_folder(tmp_path, "harvest/tt", {"a.sp": 0}, record)
    with pytest.raises(SystemExit, match="expected 'name seconds'"):
        cpu_times.main(["cpu_times.py", str(tmp_path)])


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "spec" / "harvest" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit, match="empty run folder"):
        cpu_times.main(["cpu_times.py", str(tmp_path)])


def test_no_run_folders_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run folders"):
        cpu_times.main(["cpu_times.py", str(tmp_path)])
