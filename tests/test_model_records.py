import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_records  # noqa: E402

POWERS = list(range(-50, -4))
SIM_LOG = (ROOT / "tests" / "cases" / "mixer_sim.log").read_text()
SLOW = {"temp": -20, "vdd": 3.135}


def saturating(power, small_signal=12.0, knee=-10.0):
    return small_signal - 10 * math.log10(1 + 10 ** ((power - knee) / 10))


# COMPRESSION POINT

def test_compression_point_of_a_saturating_curve():
    gains = [saturating(power) for power in POWERS]
    # where 1 + 10^((p - knee)/10) is 10^0.1 times its value at -50 dBm
    exact = -10 + 10 * math.log10(10 ** 0.1 * (1 + 10 ** -4) - 1)
    assert model_records.compression_point(POWERS, gains) == pytest.approx(exact, abs=0.02)


def test_compression_point_interpolates_between_steps():
    gains = [10.0] * 20 + [10.0 - 0.4 * step for step in range(1, 27)]
    # flat to -31 dBm and 0.4 dB a step after it, so 1 dB below at -28.5 dBm
    assert model_records.compression_point(POWERS, gains) == pytest.approx(-28.5, abs=1e-9)


def test_expansion_is_not_compression():
    gains = [10.0 + min(1.5, 0.1 * (power + 50)) - max(0.0, 0.5 * (power + 20)) for power in POWERS]
    # the gain rises 1.5 dB by -35 dBm, falls from -20 dBm and is 9 dB at -15 dBm
    assert model_records.compression_point(POWERS, gains) == pytest.approx(-15.0, abs=1e-9)


def test_curve_that_never_compresses_gives_none():
    assert model_records.compression_point(POWERS, [10.0 - 0.01 * (power + 50) for power in POWERS]) is None


def test_failed_runs_in_the_curve():
    gains = [saturating(power) for power in POWERS]
    away = list(gains)
    away[5] = None
    assert model_records.compression_point(POWERS, away) == pytest.approx(model_records.compression_point(POWERS, gains))
    first = list(gains)
    first[0] = None
    with pytest.raises(model_records.RecordError, match="small-signal"):
        model_records.compression_point(POWERS, first)
    across = list(gains)
    across[POWERS.index(-16)] = None
    with pytest.raises(model_records.RecordError, match="across the failed run at -16 dBm"):
        model_records.compression_point(POWERS, across)


def test_garbled_curve_fails():
    gains = [saturating(power) for power in POWERS]
    gains[10] = math.nan
    with pytest.raises(model_records.RecordError, match="not a finite number"):
        model_records.compression_point(POWERS, gains)
    with pytest.raises(model_records.RecordError, match="one gain a power"):
        model_records.compression_point(POWERS, gains[:-1])
    with pytest.raises(model_records.RecordError, match="must rise"):
        model_records.compression_point(POWERS[::-1], [saturating(power) for power in POWERS[::-1]])


def test_near_power_rounds_to_the_nearest_dbm():
    assert model_records.near_power(-15.87) == -16
    assert model_records.near_power(-15.2) == -15
    assert model_records.near_power(-15.5) == -15


# PRINTED FIGURES

def test_gain_of_a_run_that_printed_it():
    assert model_records.transistor_gain(SIM_LOG, "slow", {"prf_dbm": -34, **SLOW}) == pytest.approx(10.768)
    # the conditions may come in any order and the line may be cut short
    assert model_records.transistor_gain(SIM_LOG, "slow", {"vdd": 3.135, "prf_dbm": -6, "temp": -20}) == pytest.approx(8.0512)


def test_run_at_other_conditions_is_not_taken():
    assert model_records.transistor_gain(SIM_LOG, "slow", {"prf_dbm": -34, "temp": 85}) == pytest.approx(9.0002)
    with pytest.raises(model_records.NoLine):
        model_records.transistor_gain(SIM_LOG, "slow", {"prf_dbm": -34, "temp": -20})
    with pytest.raises(model_records.NoLine):
        model_records.transistor_gain(SIM_LOG, "nokit", {"prf_dbm": -34, **SLOW})


def test_failed_or_garbled_runs_give_their_reason():
    with pytest.raises(model_records.RecordError, match="timestep too small"):
        model_records.transistor_gain(SIM_LOG, "slow", {"prf_dbm": -22, **SLOW})
    with pytest.raises(model_records.RecordError, match="gain_db=none"):
        model_records.transistor_gain(SIM_LOG, "slow", {"prf_dbm": -16, **SLOW})
    with pytest.raises(model_records.RecordError, match="not a number"):
        model_records.transistor_gain(SIM_LOG, "slow", {"prf_dbm": -10, **SLOW})
    with pytest.raises(model_records.RecordError, match="no gain_db"):
        model_records.transistor_gain(SIM_LOG, "slow", {"prf_dbm": -8, **SLOW})
    with pytest.raises(model_records.NoLine):
        model_records.transistor_gain("", "slow", {"prf_dbm": -34, **SLOW})


# RECORD

def test_failed_runs_are_listed_with_their_reason():
    sweeps = {corner: {power: (saturating(power), "") for power in model_records.POWERS_DBM} for corner in model_records.CORNERS}
    sweeps["slow"][-40] = (None, "ngspice failed in slow/prf_dbm_-40 with exit code 1")
    near = {corner: {"p1db": -15.87, "power": -16, "reason": ""} for corner in model_records.CORNERS}
    near["fast"] = {"p1db": None, "power": None, "reason": ""}
    points = {corner: {-34: (12.8, ""), -22: (12.7, "")} for corner in model_records.CORNERS}
    points["typical"][-16] = (None, "the run failed: timestep too small")
    text = model_records.linearity_report(sweeps, points, near, ["signoff sim"], "make record-linearity", "abc1234")
    assert text.startswith("Generated by tools/model_records.py from the runs of `make record-linearity` on commit abc1234; do not edit.")
    assert "| model | slow | -40 dBm | ngspice failed in slow/prf_dbm_-40 with exit code 1 |" in text
    assert "| transistors | typical | -16 dBm | the run failed: timestep too small |" in text
    assert "| transistors | fast | near the 1 dB point | the model does not compress by 1 dB up to -5 dBm |" in text
    assert "| typical | -16 dBm, nearest the 1 dB point | 11.03 dB | failed |  |" in text
    assert model_records.failed_count([sweeps, points, near]) == 3
