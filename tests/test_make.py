import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make(*arguments):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=600)


def test_wrong_corner_stops():
    done = make("sim", "CORNER=nokit")
    assert done.returncode != 0
    assert "unknown corner 'nokit'" in done.stderr


def test_seed_must_be_whole():
    for seed in ("1.5", "seven", "-3"):
        done = make("cal", f"SEED={seed}")
        assert done.returncode != 0
        assert "whole number" in done.stderr


def test_parts_not_built_yet_stop():
    for target in ("model", "datasheet"):
        done = make(target)
        assert done.returncode != 0
        assert "not built yet" in done.stderr


def test_layout_writes_the_core():
    target = ROOT / "build" / "gds" / "core.gds"
    target.unlink(missing_ok=True)
    done = make("layout")
    assert done.returncode == 0, done.stderr
    assert target.stat().st_size > 0
