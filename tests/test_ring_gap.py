"""The ring-gap target counts only an open ring as caught."""

import json
import subprocess
import sys

import pytest

from cesura import cells
from cesura.primitives import guard_ring
from conftest import ROOT

CELL = "guard_ring_p_6u"


def prepare(tmp_path, cut, record="good"):
    """Write the cell and its record, cut or whole, with a good or garbled record."""
    spec = next(spec for spec in cells.RINGS if spec.name == CELL)
    _, canvas, data = guard_ring.build(spec)
    for folder in ("gds", "record"):
        (tmp_path / folder).mkdir()
    canvas.write(tmp_path / "gds" / f"{CELL}.gds")
    text = json.dumps(data) if record == "good" else '{"cell": "guard_ring_p_6u", "rin'
    (tmp_path / "record" / f"{CELL}.json").write_text(text)
    if cut:
        result = subprocess.run([sys.executable, "tests/faults/ring_gap.py",
                                 str(tmp_path / "gds" / f"{CELL}.gds")], cwd=ROOT)
        assert result.returncode == 0


def caught(tmp_path):
    """Run the target and return its exit code and output."""
    result = subprocess.run(
        ["make", "-s", "--no-print-directory", "ring-gap-caught", f"PY={sys.executable}",
         f"RING_GAP_GDS={tmp_path / 'gds'}", f"RING_GAP_RECORD={tmp_path / 'record'}"],
        cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def test_cut_ring_is_caught(tmp_path):
    prepare(tmp_path, cut=True)
    code, out = caught(tmp_path)
    assert code == 0
    assert f"ring-gap: the checker found the ring of {CELL} open" in out


def test_whole_ring_is_not_caught(tmp_path):
    prepare(tmp_path, cut=False)
    code, out = caught(tmp_path)
    assert code != 0
    assert "ring-gap: the checker passed the cut ring" in out


@pytest.mark.parametrize("cut", [False, True], ids=["whole", "cut"])
def test_garbled_record_is_not_caught(tmp_path, cut):
    prepare(tmp_path, cut=cut, record="garbled")
    code, out = caught(tmp_path)
    assert code != 0
    assert "unreadable record" in out
    assert "ring-gap: the checker failed without finding the ring open" in out
