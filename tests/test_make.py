import os
import subprocess
import sys
from pathlib import Path

import pytest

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
    done = make("datasheet")
    assert done.returncode != 0
    assert "not built yet" in done.stderr


def test_model_wrong_corner_stops():
    done = make("model", "CORNER=nokit")
    assert done.returncode != 0
    assert "unknown corner 'nokit'" in done.stderr


def test_layout_writes_the_core():
    target = ROOT / "build" / "gds" / "core.gds"
    target.unlink(missing_ok=True)
    done = make("layout")
    assert done.returncode == 0, done.stderr
    assert target.stat().st_size > 0


# CORE VIEW
sys.path.insert(0, str(ROOT / "tools"))
import report  # noqa: E402
import run_bench  # noqa: E402

SCHEMATIC_LINE = "xrl1 vcc outp gnd rppd"


def fresh_extraction():
    done = make("build/extracted/core.spice")
    assert done.returncode == 0, done.stderr
    return run_bench.EXTRACTED_CORE.read_text()


def test_default_view_simulates_the_extracted_core(tmp_path):
    extracted = fresh_extraction()
    folder, _ = run_bench.write_deck("whole", "typical", folder=tmp_path)
    deck = (folder / "run.sp").read_text()
    assert extracted in deck
    assert SCHEMATIC_LINE not in deck
    assert deck.lower().count(".subckt core ") == 1


def test_schematic_view_on_request(tmp_path):
    folder, _ = run_bench.write_deck("compression", "typical", folder=tmp_path, view="schematic")
    deck = (folder / "run.sp").read_text()
    assert SCHEMATIC_LINE in deck
    assert "extracted by Magic" not in deck


def test_unknown_view_stops():
    done = make("sim", "VIEW=nokit")
    assert done.returncode != 0
    assert "unknown view 'nokit'" in done.stderr


def test_make_extracts_a_stale_core_first():
    stale = make("-n", "-W", "layout/core.py", "sim")
    assert "signoff extract signoff/core.toml core" in stale.stdout
    schematic = make("-n", "-W", "layout/core.py", "sim", "VIEW=schematic")
    assert "signoff extract" not in schematic.stdout


def test_missing_extraction_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(run_bench, "EXTRACTED_CORE", tmp_path / "core.spice")
    with pytest.raises(run_bench.UsageError, match="missing"):
        run_bench.write_deck("whole", "typical", folder=tmp_path)


def test_stale_extraction_stops(tmp_path, monkeypatch):
    extracted, layout = tmp_path / "core.spice", tmp_path / "core.gds"
    extracted.write_text(run_bench.SCHEMATIC_CORE.read_text())
    layout.write_text("")
    os.utime(extracted, (1000, 1000))
    os.utime(layout, (2000, 2000))
    monkeypatch.setattr(run_bench, "EXTRACTED_CORE", extracted)
    monkeypatch.setattr(run_bench, "EXTRACTED_FROM", [layout])
    with pytest.raises(run_bench.UsageError, match="older than"):
        run_bench.write_deck("whole", "typical", folder=tmp_path)


def test_extraction_with_other_ports_stops(tmp_path, monkeypatch):
    extracted = tmp_path / "core.spice"
    extracted.write_text(".subckt core vcc gnd bp bn in ip qp qn tail outp outn\n.ends core\n")
    monkeypatch.setattr(run_bench, "EXTRACTED_CORE", extracted)
    monkeypatch.setattr(run_bench, "EXTRACTED_FROM", [])
    with pytest.raises(run_bench.UsageError, match="ports"):
        run_bench.write_deck("whole", "typical", folder=tmp_path)


@pytest.mark.parametrize("view", ["extracted", "schematic"])
def test_every_line_names_the_view(view, monkeypatch, capsys):
    figures = {"gain_db": 12.5, "gain_large_db": 12.3, "offset_after_mv": 1.2, "idd_ma": 12.0,
               "code": 30, "cal_cycles": 13, "offset_before_mv": 20.0}
    monkeypatch.setattr(report, "run_all", lambda benches, *_: {bench: figures for bench in benches})
    report.sim("typical", view)
    report.cal("typical", 7, view)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(report.SIM_FIGURES) + len(report.CAL_FIGURES)
    assert all(f" {view} core," in line for line in lines)
