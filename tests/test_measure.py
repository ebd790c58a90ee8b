import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402


def uneven_time(start, stop, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return start + (stop - start) * np.concatenate(([0], np.cumsum(steps))) / steps.sum()


def write_wrdata(path, time, *columns):
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, table)


# FOURIER AMPLITUDE

def test_amplitude_of_known_tone_on_uneven_samples():
    time = uneven_time(0, 8e-9, 20000)
    value = 0.0123 * np.sin(2 * math.pi * 0.5e9 * time + 0.4) + 0.05
    assert measure.amplitude(time, value, 0.5e9, 2e-9, 6e-9) == pytest.approx(0.0123, rel=1e-3)


def test_amplitude_ignores_other_harmonics():
    time = uneven_time(0, 8e-9, 40000)
    value = 0.01 * np.cos(2 * math.pi * 0.5e9 * time) + 0.03 * np.cos(2 * math.pi * 1.0e9 * time)
    assert measure.amplitude(time, value, 0.5e9, 2e-9, 6e-9) == pytest.approx(0.01, rel=2e-3)


def test_phasor_tells_cosine_from_sine():
    time = uneven_time(0, 4e-9, 20000)
    cosine = measure.phasor(time, np.cos(2 * math.pi * 0.5e9 * time), 0.5e9, 0, 4e-9)
    sine = measure.phasor(time, np.sin(2 * math.pi * 0.5e9 * time), 0.5e9, 0, 4e-9)
    assert cosine == pytest.approx(1, abs=2e-3)
    assert sine == pytest.approx(-1j, abs=2e-3)


def test_window_must_hold_whole_periods():
    time = np.linspace(0, 8e-9, 1000)
    with pytest.raises(MeasureError, match="whole number"):
        measure.amplitude(time, np.sin(time), 0.5e9, 1e-9, 4e-9)


def test_window_outside_run_fails():
    time = np.linspace(0, 4e-9, 1000)
    with pytest.raises(MeasureError, match="outside"):
        measure.amplitude(time, np.sin(time), 0.5e9, 2e-9, 6e-9)


def test_mean_of_ramp_and_offset():
    time = uneven_time(0, 2e-9, 5000)
    value = -0.0042 + 1e6 * (time - 1e-9)
    assert measure.mean(time, value, 0.5e-9, 1.5e-9) == pytest.approx(-0.0042, abs=1e-9)


def test_db_of_ratio():
    assert measure.db(2) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        measure.db(0)


# WAVEFORM FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 1\n1e-12 nonsense\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "short.txt"
    write_wrdata(path, np.linspace(0, 1, 5), np.zeros(5))
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(path, ["a", "b"])


def test_columns_come_back_in_order(tmp_path):
    path = tmp_path / "two.txt"
    time = np.linspace(0, 1e-9, 11)
    write_wrdata(path, time, time * 2, time * 3)
    data = measure.read_wrdata(path, ["double", "triple"])
    assert data["triple"][-1] == pytest.approx(3e-9)
    assert data["double"][-1] == pytest.approx(2e-9)



def test_complex_columns_come_back_in_order(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e3 1 2 1e3 3 4\n1e4 5 6 1e4 7 8\n")
    data = measure.read_complex(path, ["drive", "sense"])
    assert data["frequency"][-1] == pytest.approx(1e4)
    assert data["sense"][0] == 3 + 4j
    assert data["drive"][1] == 5 + 6j


def test_complex_file_with_nan_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e3 1 2\n1e4 nan 6\n")
    with pytest.raises(MeasureError, match="not finite"):
        measure.read_complex(path, ["drive"])


# CALIBRATION CYCLES

def clock_and_done(done_at, stop=140e-9):
    time = np.arange(0, stop, 1e-12)
    phase = np.mod(time, 2e-9)
    clock = np.where(phase < 1e-9, 1.2, 0.0)
    done = np.where(time > done_at, 1.2, 0.0)
    return time, clock, done


def cycles(done_at):
    time, clock, done = clock_and_done(done_at)
    return post.cycles_to_done(time, clock, post.done_time(time, done, 0.6, 103e-9), 0.6, 103e-9)


def test_rising_edges_only():
    time = np.linspace(0, 3.5e-9, 3501)
    value = np.where(np.mod(time, 2e-9) < 1e-9, 1.0, 0.0)
    edges = post.rising_edges(time, value, 0.5)
    assert edges == pytest.approx([2e-9], abs=2e-12)


def test_cycles_count_the_edge_that_raised_done():
    assert cycles(130.08e-9) == 14


def test_cycles_grow_with_a_later_done():
    assert (cycles(108.08e-9), cycles(134.08e-9)) == (3, 16)


def test_done_that_never_rises_fails():
    with pytest.raises(MeasureError, match="never rose"):
        cycles(200e-9)


# DECISION TIMING
# busy rises 0.1 ns after the edge at 104 ns and done 0.1 ns after the edge at 128 ns, so cmp is
# taken at 108, 112, ... 128 ns.

def busy_and_decision(time, moves, busy_at=104.1e-9):
    busy = np.where(time > busy_at, 1.2, 0.0)
    decision = np.zeros_like(time)
    for move in moves:
        decision = np.where(time > move, 1.2 - decision, decision)
    return busy, decision


def decision_timing(moves, done_at=128.1e-9, busy_at=104.1e-9):
    time, clock, done = clock_and_done(done_at, 146e-9)
    busy, decision = busy_and_decision(time, moves, busy_at)
    return post.decision_timing(time, clock, busy, decision, post.done_time(time, done, 0.6, 103e-9), 0.6)


def test_setup_is_taken_to_the_second_edge_of_a_trial():
    setup, delay = decision_timing([106.9e-9])
    assert setup == pytest.approx(1.1e-9, abs=2e-12)
    assert delay == pytest.approx(0.9e-9, abs=2e-12)


def test_setup_is_the_least_over_the_search_in_either_order():
    late_first = decision_timing([106.9e-9, 111.6e-9])
    late_last = decision_timing([107.6e-9, 110.9e-9])
    assert late_first[0] == pytest.approx(0.4e-9, abs=2e-12)
    assert late_last[0] == pytest.approx(0.4e-9, abs=2e-12)


def test_delay_is_the_least_after_any_edge_in_either_order():
    early_first = decision_timing([104.35e-9, 106.9e-9])
    early_last = decision_timing([106.9e-9, 108.35e-9])
    assert early_first[1] == pytest.approx(0.35e-9, abs=2e-12)
    assert early_last[1] == pytest.approx(0.35e-9, abs=2e-12)


def test_a_held_decision_sets_no_setup():
    setup, _ = decision_timing([106.9e-9, 122.8e-9])
    assert setup == pytest.approx(1.1e-9, abs=2e-12)


def test_a_decision_that_never_moves_fails():
    with pytest.raises(MeasureError, match="never moved"):
        decision_timing([])


def test_a_search_of_odd_cycles_fails():
    with pytest.raises(MeasureError, match="two cycles"):
        decision_timing([106.9e-9], done_at=126.1e-9)


def test_a_search_that_never_ends_fails():
    with pytest.raises(MeasureError, match="done never rose"):
        decision_timing([106.9e-9], done_at=200e-9)


# WHOLE BENCH FIGURES

def whole_run(folder, leakage, signal, before, after, done_at=132.08e-9, rf_delay=137.5e-9, lo_delay=100e-9,
              extra=None, supply_extra=None):
    stop = lo_delay + 43.5e-9
    time = uneven_time(0, stop, 300000)
    omega = 2 * math.pi * 0.5e9
    value = np.where(time < 119e-9, before, after) + np.where(time > 133e-9, leakage * np.cos(omega * time + 1.0), 0)
    value = value + np.where(time > rf_delay, signal * np.cos(omega * time - 0.3), 0)
    supply = np.where(time > rf_delay - 0.5e-9, -9.5e-3, -6e-3)
    if extra:
        value = value + extra(time)
    if supply_extra:
        supply = supply + supply_extra(time)
    _, clock, done = clock_and_done(done_at, stop + 0.5e-9)
    grid = np.arange(0, stop + 0.5e-9, 1e-12)
    write_wrdata(folder / "whole.txt", time, value, supply, np.interp(time, grid, clock), np.interp(time, grid, done))
    busy, decision = busy_and_decision(grid, [112.9e-9, 115.3e-9], busy_at=108.1e-9)
    write_wrdata(folder / "decision.txt", time, np.interp(time, grid, busy), np.interp(time, grid, decision))
    (folder / "stimulus.txt").write_text(f"arf 0.00892308\nvdd_logic 1.2\nlo_delay {lo_delay}\nrf_delay {rf_delay}\n")
    return post.whole(folder)


def test_whole_bench_figures(tmp_path):
    figures = whole_run(tmp_path, 0.003, 0.0178, -0.041, 0.007)
    assert figures["offset_before_mv"] == pytest.approx(41, abs=0.05)
    assert figures["offset_after_mv"] == pytest.approx(7, abs=0.05)
    assert figures["leakage_mv"] == pytest.approx(3, abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.0178 / 0.00892308), abs=0.02)
    assert figures["idd_ma"] == pytest.approx(9.5, abs=1e-6)
    assert figures["cal_cycles"] == 13
    assert figures["cmp_setup_ns"] == pytest.approx(0.7, abs=0.01)
    assert figures["cmp_delay_ns"] == pytest.approx(0.9, abs=0.01)


def test_whole_bench_needs_the_decision(tmp_path):
    whole_run(tmp_path, 0.0, 0.0148, 0.0, 0.0)
    (tmp_path / "decision.txt").unlink()
    with pytest.raises(MeasureError, match="decision.txt is missing"):
        post.whole(tmp_path)


def test_whole_bench_offsets_keep_their_windows(tmp_path):
    figures = whole_run(tmp_path, 0.0, 0.0178, 0.007, -0.041)
    assert figures["offset_before_mv"] == pytest.approx(7, abs=0.05)
    assert figures["offset_after_mv"] == pytest.approx(41, abs=0.05)


def test_whole_bench_leakage_is_taken_away_not_added(tmp_path):
    clean = whole_run(tmp_path, 0.0, 0.0148, 0.0, 0.0)["gain_db"]
    leaky = whole_run(tmp_path, 0.003, 0.0148, 0.0, 0.0)["gain_db"]
    assert leaky == pytest.approx(clean, abs=0.02)
    assert clean == pytest.approx(20 * math.log10(0.0148 / 0.00892308), abs=0.02)


def test_whole_bench_fails_when_done_is_late(tmp_path):
    assert whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0, done_at=132.4e-9)["cal_cycles"] == 13
    with pytest.raises(MeasureError, match="done rose at 134"):
        whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0, done_at=134.08e-9)


def test_whole_bench_fails_when_rf_starts_outside_its_gap(tmp_path):
    with pytest.raises(MeasureError, match="RF came on"):
        whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0, rf_delay=136e-9)
    with pytest.raises(MeasureError, match="RF came on"):
        whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0, rf_delay=138e-9)


def test_whole_bench_fails_when_done_never_rises(tmp_path):
    with pytest.raises(MeasureError, match="never rose"):
        whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0, done_at=200e-9)


def test_whole_bench_fails_when_the_run_stops_before_the_gain_window(tmp_path):
    whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0)
    data = np.loadtxt(tmp_path / "whole.txt")
    np.savetxt(tmp_path / "whole.txt", data[data[:, 0] < 141e-9])
    logic = np.loadtxt(tmp_path / "decision.txt")
    np.savetxt(tmp_path / "decision.txt", logic[logic[:, 0] < 141e-9])
    with pytest.raises(MeasureError, match="outside"):
        post.whole(tmp_path)


def test_whole_bench_needs_the_rf_start_time(tmp_path):
    whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0)
    (tmp_path / "stimulus.txt").write_text("arf 0.00892308\nvdd_logic 1.2\nlo_delay 1e-07\n")
    with pytest.raises(MeasureError, match="RF start"):
        post.whole(tmp_path)


def test_whole_bench_needs_the_lo_start_time(tmp_path):
    whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0)
    (tmp_path / "stimulus.txt").write_text("arf 0.00892308\nvdd_logic 1.2\nrf_delay 1.375e-07\n")
    with pytest.raises(MeasureError, match="LO start"):
        post.whole(tmp_path)


def test_whole_bench_windows_follow_the_lo_start(tmp_path):
    late = whole_run(tmp_path, 0.0, 0.0178, -0.041, 0.007, rf_delay=139.5e-9, lo_delay=102e-9)
    assert late["cal_cycles"] == 12
    assert late["offset_before_mv"] == pytest.approx(41, abs=0.05)
    assert late["offset_after_mv"] == pytest.approx(7, abs=0.05)
    assert late["gain_db"] == pytest.approx(20 * math.log10(0.0178 / 0.00892308), abs=0.02)
    with pytest.raises(MeasureError, match="done rose"):
        whole_run(tmp_path, 0.0, 0.0178, -0.041, 0.007, lo_delay=98e-9)


def test_stimulus_file_must_be_readable(tmp_path):
    (tmp_path / "stimulus.txt").write_text("arf\n")
    with pytest.raises(MeasureError, match="can't read"):
        post.stimulus(tmp_path, "stimulus.txt")


# SETTLING
# Each figure is read over two halves of its window, and a ramp of the given total over the window
# moves the second half from the first by half of it.

def ramp(time, start, stop):
    return np.clip((time - start) / (stop - start), 0, 1)


def test_settled_value_over_the_whole_window():
    time = uneven_time(0, 4e-9, 4000)
    value = np.full_like(time, 0.25)
    assert measure.settled("level", lambda a, b: measure.mean(time, value, a, b), 0, 4e-9, 0.01) == pytest.approx(0.25)


@pytest.mark.parametrize("total", [0.05, -0.05])
def test_drifting_value_fails_in_either_direction(total):
    time = uneven_time(0, 4e-9, 4000)
    value = 0.25 + total * ramp(time, 0, 4e-9)
    with pytest.raises(MeasureError, match="level has not settled"):
        measure.settled("level", lambda a, b: measure.mean(time, value, a, b), 0, 4e-9, 0.02)


def test_drift_under_the_tolerance_passes():
    time = uneven_time(0, 4e-9, 4000)
    value = 0.25 + 0.03 * ramp(time, 0, 4e-9)
    assert measure.settled("level", lambda a, b: measure.mean(time, value, a, b), 0, 4e-9, 0.02) == pytest.approx(0.265, abs=1e-4)


def test_nan_halves_fail():
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled("level", lambda a, b: math.nan, 0, 4e-9, 1.0)


# CONVERSION RUNS
# The LO and RF start at 160 ns and the figures are read from 163 to 167 ns.

def write_conversion(folder, data_file, stimulus_file, amplitude, lo_delay=160e-9, gain_drift=0.0,
                     rf_drift=0.0, buffer_drift=0.0, tail_drift=0.0):
    time = uneven_time(lo_delay - 1e-9, lo_delay + 7e-9, 120000)
    growth = ramp(time, lo_delay + 3e-9, lo_delay + 7e-9)
    intermediate = 2 * math.pi * 0.5e9 * time
    signal = amplitude * (1 + gain_drift * growth) * np.cos(intermediate)
    rf_base = 0.02 * (1 + rf_drift * growth) * np.cos(2 * math.pi * 122.5e9 * time)
    buffer_in = 0.05 * (1 + buffer_drift * growth) * np.sin(intermediate)
    tail = 3e-3 * (1 + tail_drift * growth)
    write_wrdata(folder / data_file, time, signal, rf_base, buffer_in, tail)
    (folder / stimulus_file).write_text(f"arf 0.00892308\nlo_delay {lo_delay}\n")


def mixer_run(folder, **drifts):
    write_conversion(folder, "mixer.txt", "mixer_stimulus.txt", 0.0178, **drifts)
    return post.mixer(folder)


def test_mixer_figures_of_a_settled_run(tmp_path):
    figures = mixer_run(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.0178 / 0.00892308), abs=0.01)
    assert figures["rf_base_mv"] == pytest.approx(20, rel=0.01)
    assert figures["buffer_in_mv"] == pytest.approx(50, rel=0.01)
    assert figures["tail_ma"] == pytest.approx(3, rel=1e-6)


def test_mixer_window_follows_the_lo_start(tmp_path):
    write_conversion(tmp_path, "mixer.txt", "mixer_stimulus.txt", 0.0178, lo_delay=100e-9)
    assert post.mixer(tmp_path)["gain_db"] == pytest.approx(20 * math.log10(0.0178 / 0.00892308), abs=0.01)


@pytest.mark.parametrize("drift, figure", [
    ("gain_drift", "gain_db"), ("rf_drift", "rf_base_mv"), ("buffer_drift", "buffer_in_mv"), ("tail_drift", "tail_ma")])
@pytest.mark.parametrize("sign", [1, -1])
def test_mixer_figure_that_drifts_fails(tmp_path, drift, figure, sign):
    total = 0.02 if drift != "tail_drift" else 0.004
    with pytest.raises(MeasureError, match=f"{figure} has not settled"):
        mixer_run(tmp_path, **{drift: sign * total})


def test_mixer_drift_under_the_tolerance_passes(tmp_path):
    figures = mixer_run(tmp_path, gain_drift=0.008, tail_drift=0.001)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(1.004 * 0.0178 / 0.00892308), abs=0.01)


def test_mixer_needs_the_lo_start(tmp_path):
    mixer_run(tmp_path)
    (tmp_path / "mixer_stimulus.txt").write_text("arf 0.00892308\n")
    with pytest.raises(MeasureError, match="LO start"):
        post.mixer(tmp_path)


@pytest.mark.parametrize("drifting", ["small", "large"])
def test_compression_fails_when_either_run_drifts(tmp_path, drifting):
    for run, amplitude in (("small", 0.0178), ("large", 0.0178 * 3.5)):
        write_conversion(tmp_path, f"{run}.txt", f"{run}_stimulus.txt", amplitude,
                         gain_drift=-0.02 if run == drifting else 0.0)
    with pytest.raises(MeasureError, match="gain_db has not settled"):
        post.compression(tmp_path)


@pytest.mark.parametrize("drifting", ["full", "half"])
def test_lo_drive_fails_when_either_run_drifts(tmp_path, drifting):
    for run in ("full", "half"):
        write_conversion(tmp_path, f"{run}.txt", f"{run}_stimulus.txt", 0.0178, gain_drift=0.02 if run == drifting else 0.0)
    with pytest.raises(MeasureError, match="gain_db has not settled"):
        post.lo_drive(tmp_path)


# DAC BENCH
# Code 32 reads +12.3 mV, code 0 -47 mV and code 63 +71 mV, each in a run of its own with an optional
# ramp over the window from 163 to 165 ns.

def dac_run(folder, drifts=None, lo_delay=160e-9):
    drifts = drifts or {}
    levels = {"offset_reset_mv": 0.0123, "code0_mv": -0.047, "code63_mv": 0.071}
    for name, data_file in post.DAC_RUNS.items():
        time = uneven_time(lo_delay - 1e-9, lo_delay + 5e-9, 20000)
        value = levels[name] + drifts.get(name, 0.0) * ramp(time, lo_delay + 3e-9, lo_delay + 5e-9)
        tail = np.full_like(time, 3.1e-3 if name == "code63_mv" else 3.0e-3)
        write_wrdata(folder / data_file, time, value, tail)
    (folder / "dac_stimulus.txt").write_text(f"lo_delay {lo_delay}\n")
    return post.dac(folder)


def test_dac_figures_are_signed_where_asked(tmp_path):
    figures = dac_run(tmp_path)
    assert figures["offset_reset_mv"] == pytest.approx(12.3, abs=1e-3)
    assert figures["code0_mv"] == pytest.approx(-47, abs=1e-3)
    assert figures["code63_mv"] == pytest.approx(71, abs=1e-3)
    assert figures["span_down_mv"] == pytest.approx(59.3, abs=1e-3)
    assert figures["span_up_mv"] == pytest.approx(58.7, abs=1e-3)
    assert figures["lsb_mv"] == pytest.approx(118 / 63, abs=1e-4)
    assert figures["tail_ma"] == pytest.approx(3.1, abs=1e-6)


@pytest.mark.parametrize("window", ["offset_reset_mv", "code0_mv", "code63_mv"])
@pytest.mark.parametrize("total", [2e-3, -2e-3])
def test_dac_window_that_drifts_fails(tmp_path, window, total):
    with pytest.raises(MeasureError, match=f"{window} has not settled"):
        dac_run(tmp_path, {window: total})


def test_dac_drift_under_the_tolerance_passes(tmp_path):
    assert dac_run(tmp_path, {"code0_mv": 6e-4})["code0_mv"] == pytest.approx(-46.7, abs=1e-3)


def test_dac_needs_every_code(tmp_path):
    dac_run(tmp_path)
    (tmp_path / "dac_63.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        post.dac(tmp_path)


# HEADROOM BENCH

def headroom_run(folder, **changes):
    halves = {"vce_min_first": 0.5123, "vce_min_second": 0.5127, "vce_max_first": 1.3012, "vce_max_second": 1.3008,
              "tail_first": 3.2e-3, "tail_second": 3.201e-3}
    halves.update(changes)
    (folder / "headroom.txt").write_text("".join(f"{name} {value:.6e}\n" for name, value in halves.items()))
    return post.headroom(folder)


def test_headroom_takes_the_least_and_greatest_over_both_halves(tmp_path):
    figures = headroom_run(tmp_path)
    assert figures["vce_min_v"] == pytest.approx(0.5123, abs=1e-6)
    assert figures["vce_max_v"] == pytest.approx(1.3012, abs=1e-6)
    assert figures["tail_ma"] == pytest.approx(3.2005, abs=1e-6)
    swapped = headroom_run(tmp_path, vce_min_first=0.5127, vce_min_second=0.5123, vce_max_first=1.3008, vce_max_second=1.3012)
    assert (swapped["vce_min_v"], swapped["vce_max_v"]) == pytest.approx((0.5123, 1.3012), abs=1e-6)


@pytest.mark.parametrize("first, second, figure", [
    ("vce_min_first", 0.5150, "vce_min_v"), ("vce_min_second", 0.5100, "vce_min_v"),
    ("vce_max_first", 1.2980, "vce_max_v"), ("vce_max_second", 1.3040, "vce_max_v"),
    ("tail_first", 3.195e-3, "tail_ma"), ("tail_second", 3.205e-3, "tail_ma")])
def test_headroom_half_that_disagrees_fails(tmp_path, first, second, figure):
    with pytest.raises(MeasureError, match=f"{figure} has not settled"):
        headroom_run(tmp_path, **{first: second})


def test_headroom_needs_both_halves(tmp_path):
    headroom_run(tmp_path)
    text = (tmp_path / "headroom.txt").read_text().replace("vce_max_second", "vce_max_later")
    (tmp_path / "headroom.txt").write_text(text)
    with pytest.raises(MeasureError, match="vce_max_second"):
        post.headroom(tmp_path)


# WHOLE BENCH SETTLING
# With the LO at 100 ns the offset before trim is read from 103 to 107 ns, the trimmed offset and
# the leakage from 133.5 to 137.5 ns, and the gain and supply current from 139.5 to 143.5 ns.

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure, start, total", [("offset_before_mv", 103e-9, 2e-3), ("offset_after_mv", 133.5e-9, 4e-4)])
def test_whole_offset_that_drifts_fails(tmp_path, figure, start, total, sign):
    def drift(time):
        return sign * total * ramp(time, start, start + 4e-9) * (time < start + 4e-9)
    with pytest.raises(MeasureError, match=f"{figure} has not settled"):
        whole_run(tmp_path, 0.0, 0.0178, -0.041, 0.007, extra=drift)


def test_whole_offset_before_trim_may_creep_less_than_after(tmp_path):
    def drift(time):
        return 6e-4 * ramp(time, 103e-9, 107e-9) * (time < 107e-9)
    assert whole_run(tmp_path, 0.0, 0.0178, -0.041, 0.007, extra=drift)["offset_before_mv"] == pytest.approx(40.7, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_whole_leakage_that_drifts_fails(tmp_path, sign):
    def drift(time):
        inside = (time > 133.5e-9) & (time < 137.5e-9)
        return inside * sign * 0.2 * ramp(time, 133.5e-9, 137.5e-9) * 0.003 * np.cos(2 * math.pi * 0.5e9 * time + 1.0)
    with pytest.raises(MeasureError, match="leakage_mv has not settled"):
        whole_run(tmp_path, 0.003, 0.0178, -0.041, 0.007, extra=drift)


@pytest.mark.parametrize("sign", [1, -1])
def test_whole_gain_that_drifts_fails(tmp_path, sign):
    def drift(time):
        return sign * 0.02 * ramp(time, 139.5e-9, 143.5e-9) * 0.0178 * np.cos(2 * math.pi * 0.5e9 * time - 0.3)
    with pytest.raises(MeasureError, match="gain_db has not settled"):
        whole_run(tmp_path, 0.0, 0.0178, -0.041, 0.007, extra=drift)


@pytest.mark.parametrize("sign", [1, -1])
def test_whole_supply_that_drifts_fails(tmp_path, sign):
    def drift(time):
        return sign * 2e-4 * ramp(time, 139.5e-9, 143.5e-9)
    with pytest.raises(MeasureError, match="idd_ma has not settled"):
        whole_run(tmp_path, 0.0, 0.0178, -0.041, 0.007, supply_extra=drift)


# NOISE FIGURE

def noise_run(folder, densities):
    write_conversion(folder, "mixer.txt", "stimulus.txt", 0.00892308 * 10 ** (9.0 / 20))
    (folder / "noise.txt").write_text("".join(f"density {value}\n" for value in densities))
    return post.noise(folder)


def test_noise_figure_of_known_output(tmp_path):
    source = 2 * 10 ** 0.9 * post.BOLTZMANN * post.REFERENCE_KELVIN * post.SOURCE_OHMS
    density = math.sqrt(10 * source)
    figures = noise_run(tmp_path, [density] * 4)
    assert figures["gain_db"] == pytest.approx(9.0, abs=0.01)
    assert figures["nf_dsb_db"] == pytest.approx(10.0, abs=0.02)


def test_noise_states_are_averaged_in_power(tmp_path):
    even = noise_run(tmp_path, [2e-8, 2e-8, 2e-8, 2e-8])["output_nv"]
    uneven = noise_run(tmp_path, [1e-8, 3e-8, 1e-8, 3e-8])["output_nv"]
    assert even == pytest.approx(20.0, rel=1e-6)
    assert uneven == pytest.approx(math.sqrt(5) * 10, rel=1e-6)


def test_noise_gain_that_drifts_fails(tmp_path):
    write_conversion(tmp_path, "mixer.txt", "stimulus.txt", 0.0178, gain_drift=0.02)
    (tmp_path / "noise.txt").write_text("density 2e-8\n" * 4)
    with pytest.raises(MeasureError, match="gain_db has not settled"):
        post.noise(tmp_path)


def test_noise_needs_four_states(tmp_path):
    with pytest.raises(MeasureError, match="4"):
        noise_run(tmp_path, [1e-8] * 3)
