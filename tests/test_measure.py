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

def whole_run(folder, leakage, signal, before, after, done_at=128.08e-9, rf_delay=131.5e-9, lo_delay=100e-9):
    stop = lo_delay + 37.5e-9
    time = uneven_time(0, stop, 300000)
    omega = 2 * math.pi * 0.5e9
    value = np.where(time < 115e-9, before, after) + np.where(time > 129e-9, leakage * np.cos(omega * time + 1.0), 0)
    value = value + np.where(time > rf_delay, signal * np.cos(omega * time - 0.3), 0)
    supply = np.where(time > rf_delay - 0.5e-9, -9.5e-3, -6e-3)
    _, clock, done = clock_and_done(done_at, stop + 0.5e-9)
    grid = np.arange(0, stop + 0.5e-9, 1e-12)
    write_wrdata(folder / "whole.txt", time, value, supply, np.interp(time, grid, clock), np.interp(time, grid, done))
    busy, decision = busy_and_decision(grid, [108.9e-9, 111.3e-9])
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
    assert whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0, done_at=128.4e-9)["cal_cycles"] == 13
    with pytest.raises(MeasureError, match="done rose at 130"):
        whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0, done_at=130.08e-9)


def test_whole_bench_fails_when_rf_starts_outside_its_gap(tmp_path):
    with pytest.raises(MeasureError, match="RF came on"):
        whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0, rf_delay=130e-9)
    with pytest.raises(MeasureError, match="RF came on"):
        whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0, rf_delay=132e-9)


def test_whole_bench_fails_when_done_never_rises(tmp_path):
    with pytest.raises(MeasureError, match="never rose"):
        whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0, done_at=200e-9)


def test_whole_bench_fails_when_the_run_stops_before_the_gain_window(tmp_path):
    whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0)
    data = np.loadtxt(tmp_path / "whole.txt")
    np.savetxt(tmp_path / "whole.txt", data[data[:, 0] < 135e-9])
    logic = np.loadtxt(tmp_path / "decision.txt")
    np.savetxt(tmp_path / "decision.txt", logic[logic[:, 0] < 135e-9])
    with pytest.raises(MeasureError, match="outside"):
        post.whole(tmp_path)


def test_whole_bench_needs_the_rf_start_time(tmp_path):
    whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0)
    (tmp_path / "stimulus.txt").write_text("arf 0.00892308\nvdd_logic 1.2\nlo_delay 1e-07\n")
    with pytest.raises(MeasureError, match="RF start"):
        post.whole(tmp_path)


def test_whole_bench_needs_the_lo_start_time(tmp_path):
    whole_run(tmp_path, 0.0, 0.0178, 0.0, 0.0)
    (tmp_path / "stimulus.txt").write_text("arf 0.00892308\nvdd_logic 1.2\nrf_delay 1.315e-07\n")
    with pytest.raises(MeasureError, match="LO start"):
        post.whole(tmp_path)


def test_whole_bench_windows_follow_the_lo_start(tmp_path):
    late = whole_run(tmp_path, 0.0, 0.0178, -0.041, 0.007, rf_delay=133.5e-9, lo_delay=102e-9)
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


# NOISE FIGURE

def noise_run(folder, densities):
    time = uneven_time(0, 78e-9, 200000)
    amplitude = 0.00892308 * 10 ** (9.0 / 20)
    write_wrdata(folder / "mixer.txt", time, amplitude * np.cos(2 * math.pi * 0.5e9 * time), np.zeros_like(time), np.zeros_like(time))
    (folder / "stimulus.txt").write_text("arf 0.00892308\n")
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


def test_noise_needs_four_states(tmp_path):
    with pytest.raises(MeasureError, match="4"):
        noise_run(tmp_path, [1e-8] * 3)
