# Toggle picture tests

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import toggle_picture  # noqa: E402

# Records cut down from the three corners' records of a make toggle run
CASES = ROOT / "tests" / "cases" / "toggle"
TYP = "typ_1p20V_3p30V_25C"


def records(tmp_path):
    folder = tmp_path / "records"
    shutil.copytree(CASES, folder)
    return folder


def draw(folder, tmp_path, capsys):
    out = tmp_path / "picture.png"
    status = toggle_picture.main(["--records", str(folder), "--out", str(out)])
    text = capsys.readouterr()
    print(text.out, text.err)
    return status, out, text.err


def test_the_three_records_are_drawn(tmp_path, capsys):
    status, out, _ = draw(records(tmp_path), tmp_path, capsys)
    assert status == 0 and out.read_bytes().startswith(b"\x89PNG")


def test_a_missing_record_fails_and_draws_nothing(tmp_path, capsys):
    folder = records(tmp_path)
    (folder / f"{TYP}.json").unlink()
    status, out, err = draw(folder, tmp_path, capsys)
    assert status == 1 and not out.exists() and TYP in err


def test_a_garbled_record_fails(tmp_path, capsys):
    folder = records(tmp_path)
    path = folder / f"{TYP}.json"
    found = json.loads(path.read_text())
    del found["windows_ps"]
    path.write_text(json.dumps(found))
    status, out, err = draw(folder, tmp_path, capsys)
    assert status == 1 and not out.exists() and "can't be read" in err


# The top-down search read the isolated window at 625 MHz as fmax; 200 and 0 fall short of the windows
@pytest.mark.parametrize("fmax", [625, 200, 0])
def test_a_record_whose_fmax_differs_from_its_windows_fails(fmax, tmp_path, capsys):
    folder = records(tmp_path)
    path = folder / f"{TYP}.json"
    found = json.loads(path.read_text())
    found["figures"]["fmax_mhz"] = fmax
    path.write_text(json.dumps(found))
    status, out, err = draw(folder, tmp_path, capsys)
    assert status == 1 and not out.exists() and "windows give 320" in err
