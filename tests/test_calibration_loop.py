import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import run_bench  # noqa: E402

DECK = ROOT / "tests" / "cases" / "sar_smoke.sp"


@pytest.mark.parametrize("offset, code", [("20m", 37), ("-20m", 25)])
def test_search_settles_on_the_trim_code(tmp_path, offset, code):
    _, text = run_bench.run("sar_smoke", "typical", folder=tmp_path, deck=DECK, params=[("offset", offset)])
    figures = run_bench.figures(text)
    assert figures["cycles"] == 13
    assert figures["code"] == code
    assert abs(figures["residual_mv"]) < 4
