import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402


# RF PAIR

def test_rf_pair_fit_recovers_slope_and_scale():
    voltage = np.linspace(-0.6, 0.6, 41)
    slope, scale, error = model.fit_rf_pair({"base": voltage, "current": 0.014 * 0.2 * np.tanh(voltage / 0.2)})
    assert slope == pytest.approx(0.014, rel=0.02)
    assert scale == pytest.approx(0.2, rel=0.03)
    assert error < 5e-3


def test_rf_pair_fit_refuses_a_falling_current():
    voltage = np.linspace(-0.6, 0.6, 41)
    with pytest.raises(model.ModelError, match="falls"):
        model.fit_rf_pair({"base": voltage, "current": -0.01 * voltage})


# STEERING

def test_steering_fit_recovers_its_scale():
    voltage = np.linspace(-0.4, 0.4, 21)
    current = 1e-3 * np.ones_like(voltage)
    scale, error = model.fit_steering({"base": voltage, "difference": current * np.tanh(voltage / 0.088), "sum": current})
    assert scale == pytest.approx(0.088, rel=1e-3)
    assert error < 1e-6


def test_steering_fit_refuses_a_pair_without_current():
    voltage = np.linspace(-0.4, 0.4, 21)
    with pytest.raises(model.ModelError, match="no current"):
        model.fit_steering({"base": voltage, "difference": np.zeros_like(voltage), "sum": np.zeros_like(voltage)})


# LOW-PASS AND DELAY

FREQUENCIES = np.array([61.5e9, 122.5e9, 183.5e9])


def test_response_fit_recovers_corner_quality_and_delay():
    transfer = np.exp(-2j * math.pi * FREQUENCIES * 0.5e-12) * model.second_order(FREQUENCIES, 250e9, 0.8)
    corner, quality, delay, level_error, phase_error = model.fit_response(FREQUENCIES, transfer)
    assert corner == pytest.approx(250e9, rel=1e-3)
    assert quality == pytest.approx(0.8, rel=1e-3)
    assert delay == pytest.approx(0.5e-12, rel=1e-3)
    assert level_error < 1e-3 and phase_error < 1e-2


def test_second_order_response():
    assert abs(model.second_order(250e9, 250e9, 0.8)) == pytest.approx(0.8)
    assert model.second_order(0.0, 250e9, 0.8) == 1


def test_response_fit_refuses_a_gain():
    with pytest.raises(model.ModelError, match="above"):
        model.fit_response(FREQUENCIES, np.array([1.1, 1.05, 1.02]))


def test_response_fit_holds_a_lead_at_zero_delay():
    transfer = np.exp(2j * math.pi * FREQUENCIES * 1e-12) * model.second_order(FREQUENCIES, 250e9, 0.8)
    delay, _, phase_error = model.fit_response(FREQUENCIES, transfer)[2:]
    assert delay == pytest.approx(0, abs=1e-18)
    assert phase_error > 2


# FILES

def test_card_reads_back(tmp_path):
    card = tmp_path / "card.spice"
    card.write_text(model.model_card({"gm_rf": 6e-3, "v_offset": -1.8e-3}))
    assert model.read_card(card) == {"gm_rf": 6e-3, "v_offset": -1.8e-3}


def test_garbled_card_fails(tmp_path):
    card = tmp_path / "card.spice"
    card.write_text(".model slarim_model slarim\n+ gm_rf=six\n")
    with pytest.raises(model.ModelError, match="can't read"):
        model.read_card(card)
    with pytest.raises(model.ModelError, match="missing"):
        model.read_card(tmp_path / "none.spice")


def test_one_point_needs_one_finite_point(tmp_path):
    (tmp_path / "two.txt").write_text("1 2 3\n1 2 3\n")
    with pytest.raises(MeasureError):
        model.one_point(tmp_path, "two.txt", ["load"])
    with pytest.raises(MeasureError, match="missing"):
        model.one_point(tmp_path, "none.txt", ["load"])
    (tmp_path / "one.txt").write_text("1e9 0.5 -0.25\n")
    assert model.one_point(tmp_path, "one.txt", ["load"]) == {"load": 0.5 - 0.25j}


def test_injection_needs_the_stacked_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core vcc gnd\nXq1 c1 bp e1 gnd npn13g2\nXq2 c2 bn e2 gnd npn13g2\n.ends\n")
    with pytest.raises(model.ModelError, match="x1"):
        model.injected(netlist, tmp_path / "run")


def test_injection_puts_the_sense_sources_in_series(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core vcc gnd\nXq1 c1 bp e1 gnd npn13g2\nXq2 c2 bn e2 gnd npn13g2\n"
                       "Xq3 x1 qp c1 gnd npn13g2\nXq5 x2 qp c2 gnd npn13g2\n.ends\n")
    text = model.injected(netlist, tmp_path / "run").read_text()
    assert "Xq1 c1_xq1 bp e1 gnd npn13g2" in text
    assert "Xq3 x1_xq3 qp c1_xq3 gnd npn13g2" in text
    assert "vsense_xq1_c1 c1_xq1 c1 0" in text
    assert text.index("iinject_x") < text.index(".ends")
