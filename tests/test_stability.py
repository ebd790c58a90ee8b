import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import stability  # noqa: E402
from stability import StabilityError  # noqa: E402

# A toy loop in place of the bias. The driver side of drive carries rdrive and cdrive, the
# transconductor g1 takes it as its input and g2 returns the current with the sign of negative
# feedback. The loop gain is gm1 rmid gm2 rdrive = 100 with poles at drive and mid.
TOY = """\
* toy loop
.subckt bias out
rdrive drive 0 1meg
cdrive drive 0 {cdrive}
g1 mid 0 drive 0 1m
rmid mid 0 1k
cmid mid 0 {cmid}
g2 0 drive mid 0 1e-4
cinput drive 0 {cinput}
eout out 0 mid 0 1
.ends bias
"""

TOY_FIXTURE = "xbias out loop_drive loop_sense bias\nrout out 0 1k\n"


def toy(cdrive="1p", cmid="1f", cinput="1f"):
    return TOY.format(cdrive=cdrive, cmid=cmid, cinput=cinput)


def expected_margin(tau_drive, tau_mid, gain=100.0):
    """Phase margin and crossover of gain / ((1 + s tau_drive)(1 + s tau_mid)), solved by bisection."""
    low, high = 1.0, 1e13
    for _ in range(200):
        omega = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (omega * tau_drive) ** 2) * (1 + (omega * tau_mid) ** 2))
        low, high = (omega, high) if magnitude > 1 else (low, omega)
    return 180 - math.degrees(math.atan(omega * tau_drive) + math.atan(omega * tau_mid)), omega / (2 * math.pi)


def pole(hertz):
    return 1 / (2 * math.pi * hertz)


# OPENING THE LOOP

def test_missing_net_fails():
    with pytest.raises(StabilityError, match="no net tail_drive"):
        stability.open_loop(toy(), "bias", "tail_drive")


def test_missing_cell_fails():
    with pytest.raises(StabilityError, match="no subcircuit bias"):
        stability.open_loop(toy().replace("bias", "other"), "bias", "drive")


def test_net_without_inputs_fails():
    netlist = ".subckt bias a\nr1 a node 1k\nr2 node 0 1k\n.ends bias\n"
    with pytest.raises(StabilityError, match="drives no gate"):
        stability.open_loop(netlist, "bias", "node")


def test_port_is_not_opened():
    with pytest.raises(StabilityError, match="is a port"):
        stability.open_loop(toy(), "bias", "out")


def test_only_inputs_move_to_the_sense_side():
    opened = stability.open_loop(toy(), "bias", "DRIVE")
    lines = {line.split()[0]: line.split() for line in opened.splitlines() if line and not line.startswith("*")}
    assert lines[".subckt"][-2:] == ["loop_drive", "loop_sense"]
    assert lines["g1"][3] == "loop_sense"
    assert lines["rdrive"][1] == "loop_drive"
    assert lines["g2"][2] == "loop_drive"
    assert lines["cinput"][1] == "loop_drive"


def test_gates_and_bases_move_and_drains_stay():
    netlist = (".subckt bias vcc\n"
               "xm1 node node2 vcc vcc sg13_hv_pmos w=1u l=1u\n"
               "xm2 out node 0 0 sg13_hv_nmos w=1u l=1u\n"
               "xq1 vcc node emitter 0 npn13G2 nx=1\n"
               "xr1 node 0 0 rppd w=1u l=2u\n"
               ".ends bias\n")
    opened = stability.open_loop(netlist, "bias", "node").splitlines()
    assert opened[1].split()[1] == "loop_drive"
    assert opened[2].split()[2] == "loop_sense"
    assert opened[3].split()[2] == "loop_sense"
    assert opened[4].split()[1] == "loop_drive"


# LOOP GAIN FROM TWO INJECTIONS

def two_port_runs(own_drive, own_sense, forward, backward):
    """Both injections into a two-port whose currents into drive and sense follow the admittances."""
    matrix = np.array([[own_drive, forward], [backward, own_sense]], dtype=complex)
    # voltage run: sense - drive = 1, no net current into the break
    left = np.array([[matrix[0, 0] + matrix[1, 0], matrix[0, 1] + matrix[1, 1]], [-1, 1]])
    drive, sense = np.linalg.solve(left, [0, 1])
    voltage = {"drive": np.array([drive]), "sense": np.array([sense]), "probe": np.array([-(matrix[1] @ [drive, sense])])}
    # current run: one node, 1 A injected
    level = 1 / matrix.sum()
    current = {"drive": np.array([level]), "sense": np.array([level]), "probe": np.array([-(matrix[1].sum() * level)])}
    return voltage, current


def test_unilateral_loop_gain():
    voltage, current = two_port_runs(2e-3 + 1e-3j, 5e-4j, 0.2, 0)
    assert stability.loop_gain(voltage, current)[0] == pytest.approx(0.2 / (2e-3 + 1e-3j + 5e-4j), rel=1e-9)


def test_bilateral_loop_gain_keeps_the_closed_loop_poles():
    own_drive, own_sense, forward, backward = 2e-3 + 1e-3j, 5e-4j, 0.2, 3e-4
    voltage, current = two_port_runs(own_drive, own_sense, forward, backward)
    gain = stability.loop_gain(voltage, current)[0]
    determinant = own_drive + own_sense + forward + backward
    assert 1 + gain == pytest.approx(determinant / (own_drive + own_sense + 2 * backward), rel=1e-9)


# PHASE MARGIN

def test_single_pole_margin():
    frequency = np.logspace(3, 11, 801)
    gain = 100 / (1 + 1j * frequency / 1e5)
    margin, crossover = stability.phase_margin(frequency, gain, 100)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), abs=0.05)
    assert crossover == pytest.approx(1e5 * math.sqrt(100 ** 2 - 1), rel=0.01)


def test_least_margin_in_either_order():
    frequency = np.logspace(3, 11, 801)
    wide = 100 / (1 + 1j * frequency / 1e5)
    narrow = 100 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e7))
    assert stability.phase_margin(frequency, narrow, 100)[0] == pytest.approx(expected_margin(pole(1e5), pole(1e7))[0], abs=0.05)
    assert stability.phase_margin(frequency, wide, 100)[0] == pytest.approx(expected_margin(pole(1e5), 0)[0], abs=0.05)
    both = np.where(frequency < 1e6, wide, narrow)
    assert stability.phase_margin(frequency, both, 100)[0] == pytest.approx(expected_margin(pole(1e5), pole(1e7))[0], abs=0.05)


def test_gain_below_one_has_no_crossover():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(StabilityError, match="crossover is not found"):
        stability.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e5), 0.5)


def test_gain_that_never_falls_has_no_crossover():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(StabilityError, match="crossover is not found"):
        stability.phase_margin(frequency, 100 / (1 + 1j * frequency / 1e12), 100)


def test_positive_feedback_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(StabilityError, match="positive feedback"):
        stability.phase_margin(frequency, -100 / (1 + 1j * frequency / 1e5), -100)


def test_margin_past_minus_180_is_negative():
    frequency = np.logspace(3, 11, 801)
    gain = 1e4 / (1 + 1j * frequency / 1e4) ** 3
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt((1e4) ** (2 / 3) - 1)))
    assert expected < 0
    assert stability.phase_margin(frequency, gain, 1e4)[0] == pytest.approx(expected, abs=0.1)


def test_low_frequency_phase_does_not_set_the_sign():
    # a loop whose .ac gain turns over below 100 kHz, as the self-heating npn makes it at fast
    frequency = np.logspace(3, 11, 801)
    gain = 2000 / (1j * frequency / 3e4 - 1) / (1 + 1j * frequency / 1e9)
    margin, crossover = stability.phase_margin(frequency, gain, 300)
    assert crossover == pytest.approx(6e7, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(6e7 / 1e9)), abs=0.2)


# SIMULATED TOY LOOP

def simulate_toy(folder, **values):
    header = folder / "header.spice"
    header.write_text("* no models\n")
    return stability.measure_loop(folder / "drive", header, toy(**values), "drive", fixture=TOY_FIXTURE, save="", tail="")


def test_toy_loop_single_pole(tmp_path):
    # every capacitor on drive counts, 1.5 pF in all
    margin, crossover, static, _ = simulate_toy(tmp_path, cdrive="1p", cmid="1f", cinput="0.5p")
    assert static == pytest.approx(100, rel=1e-3)
    expected = expected_margin(1e6 * 1.5e-12, 1e3 * 1e-15)
    assert margin == pytest.approx(expected[0], abs=0.2)
    assert crossover == pytest.approx(expected[1], rel=0.02)


def test_toy_loop_with_second_pole(tmp_path):
    margin, crossover, _, _ = simulate_toy(tmp_path, cdrive="1p", cmid="20p", cinput="1f")
    expected = expected_margin(1e6 * 1.001e-12, 1e3 * 20e-12)
    assert margin == pytest.approx(expected[0], abs=0.2)
    assert crossover == pytest.approx(expected[1], rel=0.02)
    assert margin < 60


# A stand-in named like the kit's npn, so that its base moves to the sense side, with a 10 kohm
# base load. The drive net then sees 100 kohm on its own side and 10 kohm through the probe.
LOADED = """\
* loaded toy loop
.subckt npn13g2 c b e s
rbase b e 10k
gcollector c e b e 1m
.ends npn13g2
.subckt bias out
rdrive drive 0 100k
cdrive drive 0 1p
xq mid drive 0 0 npn13g2
rmid mid 0 1k
cmid mid 0 0.2p
g2 0 drive mid 0 1e-2
eout out 0 mid 0 1
.ends bias
"""


def test_loop_loaded_through_the_probe(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    margin, crossover, static, _ = stability.measure_loop(tmp_path / "drive", header, LOADED, "drive", fixture=TOY_FIXTURE, save="", tail="")
    conductance = 1 / 100e3 + 1 / 10e3
    expected = expected_margin(1e-12 / conductance, 1e3 * 0.2e-12, gain=1e-2 / conductance)
    assert static == pytest.approx(1e-2 / conductance, rel=1e-3)
    assert margin == pytest.approx(expected[0], abs=0.3)
    assert crossover == pytest.approx(expected[1], rel=0.02)


def test_command_fails_on_a_missing_net(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(toy())
    environment = os.environ | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "benches/stability.py"), "drive", "replica_drive"],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no net replica_drive" in result.stderr
    assert "phase_margin_deg" not in result.stdout


# JUDGING A RUN

CASES = ROOT / "tests/cases"


def test_recovered_singular_matrix_passes():
    # the tail loop at fast_slow_passives before the tail loop capacitor moved to bias_rf
    stability.check_log((CASES / "stability_recovered.log").read_text())


def test_failed_gmin_and_source_stepping_fails():
    with pytest.raises(StabilityError, match="source stepping failed"):
        stability.check_log((CASES / "stability_failed_stepping.log").read_text())


def test_singular_matrix_without_recovery_fails():
    with pytest.raises(StabilityError, match="not followed by a completed"):
        stability.check_log((CASES / "stability_unrecovered.log").read_text())


@pytest.mark.parametrize("line", ["tran simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small; time = 2.4e-08",
                                  "Error: no such vector v(loop_drive)"])
def test_failed_analysis_fails(line):
    with pytest.raises(StabilityError, match="ngspice reported"):
        stability.check_log("Circuit: loop gain of bias\n" + line + "\n")


def test_missing_output_fails(tmp_path):
    frequency = np.logspace(3, 11, 5)
    table = np.column_stack([frequency] + [np.ones(5)] * 8)
    np.savetxt(tmp_path / "voltage.txt", table)
    with pytest.raises(stability.measure.MeasureError, match="current.txt is missing"):
        stability.read_runs(tmp_path)
    np.savetxt(tmp_path / "current.txt", table[:, :7])
    with pytest.raises(stability.measure.MeasureError, match="columns"):
        stability.read_runs(tmp_path)


def test_printed_value_cut_by_a_message_fails():
    text = "current_drive = 2.528e+02\ncurrent_sense = 2.528135868263Note: Starting dynamic gmin stepping\ne+02\n"
    assert stability.printed(text, "current_drive") == pytest.approx(252.8)
    with pytest.raises(StabilityError, match="printed no current_sense"):
        stability.printed(text, "current_sense")


def test_unstarted_bias_fails():
    stability.check_started(3.3, "tail_drive")
    for tail_ma in (0.02, None, float("nan")):
        with pytest.raises(StabilityError, match="did not start"):
            stability.check_started(tail_ma, "tail_drive")
