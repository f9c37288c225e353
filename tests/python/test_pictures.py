import pathlib
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOOL = ROOT / "build" / "cmake" / "viaretarget"
SCRIPT = ROOT / "scripts" / "pictures.py"
TAP = ROOT / "cells" / "tap" / "tap.lay"
CELL = "vr_dh__tap_1"
SCALE = 200  # px per um


def pictures(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def written(folder):
    return sorted(p.name for p in folder.iterdir()) if folder.exists() else []


@pytest.fixture(scope="module")
def tap(tmp_path_factory):
    assert TOOL.is_file(), f"{TOOL} missing; run make tool"
    out = tmp_path_factory.mktemp("tap")
    done = subprocess.run([str(TOOL), "write", str(TAP), "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out / "vr_dh" / "gds" / f"{CELL}.gds"


# PICTURE

def test_picture(tap, tmp_path):
    out = tmp_path / "pictures"
    done = pictures("--out", out, tap)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == f"pictures: wrote {out / CELL}.png"
    assert written(out) == [f"{CELL}.png"]

    # size against the cell
    layout = db.Layout()
    layout.read(str(tap))
    box = layout.top_cell().dbbox()
    image = lay.PixelBuffer.read_png(str(out / f"{CELL}.png"))
    assert SCALE * box.height() <= image.height() <= 1.25 * SCALE * box.height()
    assert image.width() < image.height()

    # drawn colours
    colours = {image.pixel(x, y) for x in range(0, image.width(), 4) for y in range(0, image.height(), 4)}
    assert len(colours) > 1


# ERRORS

def test_missing_gds(tap, tmp_path):
    out = tmp_path / "pictures"
    done = pictures("--out", out, tap, tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "absent.gds" in done.stderr
    assert written(out) == []


def test_pdk_root_unset(tap, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "pictures"
    done = pictures("--out", out, tap)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert written(out) == []
