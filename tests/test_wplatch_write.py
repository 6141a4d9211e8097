# wplatch cold write bench tests

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import wplatch_write  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "wplatch.spice"


def bench(tmp_path, netlist):
    return wplatch_write.main(["--netlist", str(netlist), "--runs", str(tmp_path / "runs")])


# Judgement, each just inside and just past 10 % and 90 % of VDDH

@pytest.mark.parametrize("found, faults", [
    ({"old0": 3.3, "new0": 0.329, "old1": 0.0, "new1": 2.971}, []),
    ({"old0": 3.3, "new0": 0.331, "old1": 0.0, "new1": 2.971}, ["writing 0 leaves Q at 0.331 V"]),
    ({"old0": 3.3, "new0": 0.0, "old1": 0.0, "new1": 2.969}, ["writing 1 leaves Q at 2.969 V"]),
    ({"old0": 0.0, "new0": 0.0, "old1": 0.0, "new1": 3.3}, ["the old value for writing 0 was not set"]),
    ({"old0": 3.3, "new0": 0.0, "old1": 3.3, "new1": 3.3}, ["the old value for writing 1 was not set"]),
])
def test_judge(found, faults):
    found_faults = wplatch_write.judge(found, 3.3)
    assert len(found_faults) == len(faults)
    for fault, expected in zip(found_faults, faults):
        assert expected in fault


def test_missing_figure_fails():
    with pytest.raises(wplatch_write.SizingError, match="printed no new1"):
        wplatch_write.figures("old0 = 3.3\nold1 = 0\nnew0 = 0\n")


def test_missing_netlist_fails(tmp_path, capsys):
    assert bench(tmp_path, tmp_path / "absent.spice") == 1
    assert "run signoff extract first" in capsys.readouterr().err


# The extracted cell, and a copy with the weak storage PMOS of the design review

def test_extracted_cell_writes_both_values_when_cold(tmp_path, capsys):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; make extracted writes it"
    status = bench(tmp_path, EXTRACTED)
    out = capsys.readouterr().out
    print(out)
    assert status == 0 and "write: PASS" in out
    assert out.count("both written") == 2


def test_planted_short_storage_pmos_fails(tmp_path, capsys):
    # Give MP1 and MP2 the 0.3/0.6 um of the design review's failing case
    text = EXTRACTED.read_text()
    storage = re.compile(r"^(X\S+ .* sg13_hv_pmos .*\bw=0\.3u l=)2u\b", re.MULTILINE)
    planted, count = storage.subn(r"\g<1>0.6u", text)
    assert count == 2, f"expected the two storage PMOS in {EXTRACTED}, found {count}"
    netlist = tmp_path / "wplatch_planted.spice"
    netlist.write_text(planted)
    status = bench(tmp_path, netlist)
    out = capsys.readouterr().out
    print(out)
    assert status == 1 and "write: FAIL" in out


def test_garbled_points_fail(tmp_path, capsys):
    points = tmp_path / "points.yaml"
    points.write_text("wplatch: {cold_points: {sf_m40C: {process: sf}}}\n")
    status = wplatch_write.main(["--netlist", str(EXTRACTED), "--points", str(points), "--runs", str(tmp_path / "runs")])
    assert status == 1 and "is missing" in capsys.readouterr().err
