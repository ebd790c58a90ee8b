#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError, agree  # noqa: E402

IF_HZ = 0.5e9
RF_HZ = 122.5e9

# SETTLING
# Every figure is read over a window whose two halves must agree, each half holding whole periods of
# what rides on the figure (the IF, or the 500 MHz clock in the whole bench). The gain tolerance is
# five times the largest difference of settled halves (0.009 dB). The tail tolerance of 3 uA is 0.1 %
# of its current, about 0.02 dB of gain. A trimmed offset is held to 0.1 mV, under 3 % of a trim LSB.
# An offset before trim is held to 0.5 mV, under 0.5 % of the trim reach, because a draw with 100 mV
# of LO self-mixing offset still creeps by about 0.1 mV/ns 3 to 7 ns after the LO starts.
GAIN_TOLERANCE_DB = 0.05
TAIL_TOLERANCE_MA = 0.003
TRIMMED_TOLERANCE_MV = 0.1
UNTRIMMED_TOLERANCE_MV = 0.5
VCE_TOLERANCE_V = 2e-3     # twice the spread of settled runs, where time points fall on the ripple peaks
SUPPLY_TOLERANCE_MA = 0.05  # a quarter percent of the supply current row

CONVERSION = (3e-9, 7e-9)  # from the LO and RF start, two IF periods


def stimulus(folder, name):
    """The numbers that a deck wrote, a name and a value a line, as {name: value}."""
    path = folder / name
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}: can't read '{line}'")
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}: '{words[1]}' is not a number") from None
    return found


def start_time(levels, path):
    if "lo_delay" not in levels:
        raise MeasureError(f"{path} gives no LO start time")
    return levels["lo_delay"]


def settled_level_db(name, time, value, frequency, window):
    """Amplitude at frequency in dB re 1 V, checked for settling over the window."""
    return measure.settled(name, lambda start, stop: measure.db(measure.amplitude(time, value, frequency, start, stop)),
                           *window, GAIN_TOLERANCE_DB)


def settled_tail_ma(time, value, window):
    return measure.settled("tail_ma", lambda start, stop: 1e3 * measure.mean(time, value, start, stop), *window, TAIL_TOLERANCE_MA)


def conversion(folder, data_file, stimulus_file):
    """Gain in dB, the IF, RF base and buffer input amplitudes and the core tail current of one run."""
    data = measure.read_wrdata(folder / data_file, ["if", "rf_base", "buffer_in", "tail"])
    levels = stimulus(folder, stimulus_file)
    if "arf" not in levels:
        raise MeasureError(f"{folder / stimulus_file} gives no RF amplitude")
    start = start_time(levels, folder / stimulus_file)
    window = tuple(start + offset for offset in CONVERSION)
    time = data["time"]
    return {
        "gain_db": settled_level_db("gain_db", time, data["if"], IF_HZ, window) - measure.db(levels["arf"]),
        "rf_base_mv": 1e3 * 10 ** (settled_level_db("rf_base_mv", time, data["rf_base"], RF_HZ, window) / 20),
        "buffer_in_mv": 1e3 * 10 ** (settled_level_db("buffer_in_mv", time, data["buffer_in"], IF_HZ, window) / 20),
        "tail_ma": settled_tail_ma(time, data["tail"], window),
    }


def mixer(folder):
    return conversion(folder, "mixer.txt", "mixer_stimulus.txt")


def compression(folder):
    small = conversion(folder, "small.txt", "small_stimulus.txt")
    large = conversion(folder, "large.txt", "large_stimulus.txt")
    return {"gain_small_db": small["gain_db"], "gain_large_db": large["gain_db"],
            "delta_db": small["gain_db"] - large["gain_db"],
            "buffer_in_mv": large["buffer_in_mv"], "rf_base_mv": large["rf_base_mv"], "tail_ma": small["tail_ma"]}


def lo_drive(folder):
    full = conversion(folder, "full.txt", "full_stimulus.txt")
    half = conversion(folder, "half.txt", "half_stimulus.txt")
    return {"gain_full_db": full["gain_db"], "gain_half_db": half["gain_db"], "drop_db": full["gain_db"] - half["gain_db"],
            "tail_ma": full["tail_ma"]}


BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 100.0


def noise(folder):
    """Double-sideband noise figure from the output noise of the four held states and the transient gain."""
    settled = conversion(folder, "mixer.txt", "stimulus.txt")
    gain = settled["gain_db"]
    path = folder / "noise.txt"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    densities = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2 or words[0] != "density":
            raise MeasureError(f"{path}: can't read '{line}'")
        try:
            densities.append(float(words[1]))
        except ValueError:
            raise MeasureError(f"{path}: '{words[1]}' is not a number") from None
    if len(densities) != 4:
        raise MeasureError(f"{path} holds {len(densities)} switching states, not 4")
    output = sum(density ** 2 for density in densities) / 4
    source = 2 * 10 ** (gain / 10) * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS
    return {"gain_db": gain, "output_nv": 1e9 * output ** 0.5, "nf_dsb_db": 10 * math.log10(output / source),
            "tail_ma": settled["tail_ma"]}


# DAC BENCH
# Each code is held from power-up in a run of its own, and read over two halves of 61 LO periods.
DAC_RUNS = {"offset_reset_mv": "dac_32.txt", "code0_mv": "dac_0.txt", "code63_mv": "dac_63.txt"}
DAC_WINDOW = (3e-9, 5e-9)
DAC_STEPS = 63


def dac(folder):
    start = start_time(stimulus(folder, "dac_stimulus.txt"), folder / "dac_stimulus.txt")
    window = (start + DAC_WINDOW[0], start + DAC_WINDOW[1])
    figures, runs = {}, {}
    for name, data_file in DAC_RUNS.items():
        runs[name] = measure.read_wrdata(folder / data_file, ["if", "tail"])
        time, output = runs[name]["time"], runs[name]["if"]
        figures[name] = measure.settled(name, lambda begin, end: 1e3 * measure.mean(time, output, begin, end), *window,
                                        UNTRIMMED_TOLERANCE_MV)
    top_run = runs["code63_mv"]
    middle, bottom, top = figures["offset_reset_mv"], figures["code0_mv"], figures["code63_mv"]
    figures.update({
        "span_down_mv": abs(bottom - middle),
        "span_up_mv": abs(middle - top),
        "lsb_mv": abs(bottom - top) / DAC_STEPS,
        "tail_ma": settled_tail_ma(top_run["time"], top_run["tail"], window),
    })
    return figures


# HEADROOM BENCH
# The deck takes the least and greatest VCE of every HBT over each half of two IF periods and writes
# them with the tail current of each half.

def headroom(folder):
    path = folder / "headroom.txt"
    halves = stimulus(folder, "headroom.txt")
    figures = {}
    for name, key, pick, tolerance, scale in (("vce_min_v", "vce_min", min, VCE_TOLERANCE_V, 1),
                                              ("vce_max_v", "vce_max", max, VCE_TOLERANCE_V, 1),
                                              ("tail_ma", "tail", None, TAIL_TOLERANCE_MA, 1e3)):
        keys = [f"{key}_first", f"{key}_second"]
        for key in keys:
            if key not in halves:
                raise MeasureError(f"{path} gives no {key}")
        first, second = (scale * halves[key] for key in keys)
        agree(name, first, second, tolerance)
        figures[name] = pick(first, second) if pick else (first + second) / 2
    return figures


# WHOLE BENCH
# The windows count from the LO start, which the deck writes to its stimulus file. Reset is released
# 7 ns after it on a falling clock edge, and the search raises done on its 13th rising clock edge,
# about 25.1 ns later. A later done fails the run instead of moving the windows. The clock runs
# through every window, so each window holds two clock periods.

RELEASE = 7e-9                  # reset released on a falling clock edge
BEFORE = (3e-9, 7e-9)
TRIMMED = (33.5e-9, 37.5e-9)    # offset after trim and clock leakage, RF off
GAIN = (39.5e-9, 43.5e-9)
DONE_LEAD = 1e-9
IF_SETTLING = 2e-9


def whole_windows(start):
    """Reset release and the before, trimmed and gain windows, in seconds, for the LO start given."""
    return (start + RELEASE, *((start + first, start + last) for first, last in (BEFORE, TRIMMED, GAIN)))


def rising_edges(time, value, threshold):
    """Times where value crosses threshold upwards, interpolated."""
    above = value > threshold
    index = (~above[:-1] & above[1:]).nonzero()[0]
    left, right = value[index], value[index + 1]
    return time[index] + (threshold - left) / (right - left) * (time[index + 1] - time[index])


def done_time(time, done, threshold, release):
    """First rise of done after reset release."""
    finished = rising_edges(time, done, threshold)
    finished = finished[finished > release]
    if not len(finished):
        raise MeasureError("done never rose after reset release")
    return finished[0]


def cycles_to_done(time, clock, finished, threshold, release):
    """Rising clock edges from release up to and including the one that raised done at finished."""
    edges = rising_edges(time, clock, threshold)
    return int(((edges > release) & (edges <= finished)).sum())


def crossings(time, value, threshold):
    """Times where value crosses threshold either way, interpolated."""
    above = value > threshold
    index = (above[:-1] != above[1:]).nonzero()[0]
    left, right = value[index], value[index + 1]
    return time[index] + (threshold - left) / (right - left) * (time[index + 1] - time[index])


def decision_timing(time, clock, busy, decision, finished, threshold):
    """Least setup of cmp to the edges that take it, and least delay from any clock edge to a move of cmp, in seconds.

    The logic spends two cycles on a trial and takes cmp on the second rising edge, counted from
    the edge after busy rose, up to the edge that raised done at finished. A trial in which cmp
    holds its level sets no setup time.
    """
    started = rising_edges(time, busy, threshold)
    if not len(started):
        raise MeasureError("busy never rose")
    if not finished > started[0]:
        raise MeasureError("done rose before busy")
    every = rising_edges(time, clock, threshold)
    edges = every[(every > started[0]) & (every <= finished)]
    if not len(edges) or len(edges) % 2:
        raise MeasureError(f"{len(edges)} clock edges from busy to done, not whole trials of two cycles")
    moves = crossings(time, decision, threshold)
    moves = moves[(moves > started[0]) & (moves < finished)]
    if not len(moves):
        raise MeasureError("cmp never moved during the search")

    setup = []
    previous = started[0]
    for edge in edges[1::2]:
        inside = moves[(moves > previous) & (moves < edge)]
        if len(inside):
            setup.append(edge - inside[-1])
        previous = edge
    if not setup:
        raise MeasureError("cmp never moved inside a trial")

    delay = []
    for move in moves:
        before = every[every < move]
        if len(before):
            delay.append(move - before[-1])
    if not delay:
        raise MeasureError("cmp never moved after a clock edge of the search")
    return min(setup), min(delay)


def whole(folder):
    data = measure.read_wrdata(folder / "whole.txt", ["if", "supply", "clock", "done"])
    logic = measure.read_wrdata(folder / "decision.txt", ["busy", "cmp"])
    levels = stimulus(folder, "stimulus.txt")
    time, signal = data["time"], data["if"]
    threshold = levels["vdd_logic"] / 2
    if len(logic["time"]) != len(time) or np.any(logic["time"] != time):
        raise MeasureError("decision.txt and whole.txt hold different time points")

    for name, what in (("lo_delay", "LO"), ("rf_delay", "RF")):
        if name not in levels:
            raise MeasureError(f"the stimulus file gives no {what} start time")
    release, before, trimmed, gain = whole_windows(levels["lo_delay"])

    finished = done_time(time, data["done"], threshold, release)
    if finished > trimmed[0] - DONE_LEAD:
        raise MeasureError(f"done rose at {1e9 * finished:.3f} ns, less than {1e9 * DONE_LEAD:g} ns before "
                           f"the trimmed offset window at {1e9 * trimmed[0]:g} ns")
    latest = gain[0] - IF_SETTLING
    if not trimmed[1] - 1e-12 < levels["rf_delay"] < latest + 1e-12:
        raise MeasureError(f"the RF came on at {1e9 * levels['rf_delay']:g} ns, outside {1e9 * trimmed[1]:g} to {1e9 * latest:g} ns")
    setup, delay = decision_timing(time, data["clock"], logic["busy"], logic["cmp"], finished, threshold)

    def offset_mv(start, stop):
        return 1e3 * measure.mean(time, signal, start, stop)

    def leakage_mv(start, stop):
        return 1e3 * abs(measure.phasor(time, signal, IF_HZ, start, stop))

    leakage = measure.phasor(time, signal, IF_HZ, *trimmed)

    def gain_db(start, stop):
        return measure.db(abs(measure.phasor(time, signal, IF_HZ, start, stop) - leakage) / levels["arf"])

    def supply_ma(start, stop):
        return -1e3 * measure.mean(time, data["supply"], start, stop)

    return {
        "offset_before_mv": abs(measure.settled("offset_before_mv", offset_mv, *before, UNTRIMMED_TOLERANCE_MV)),
        "offset_after_mv": abs(measure.settled("offset_after_mv", offset_mv, *trimmed, TRIMMED_TOLERANCE_MV)),
        "leakage_mv": measure.settled("leakage_mv", leakage_mv, *trimmed, TRIMMED_TOLERANCE_MV),
        "gain_db": measure.settled("gain_db", gain_db, *gain, GAIN_TOLERANCE_DB),
        "idd_ma": measure.settled("idd_ma", supply_ma, *gain, SUPPLY_TOLERANCE_MA),
        "cal_cycles": cycles_to_done(time, data["clock"], finished, threshold, release),
        "cmp_setup_ns": 1e9 * setup,
        "cmp_delay_ns": 1e9 * delay,
    }


BENCHES = {"mixer": mixer, "compression": compression, "lo_drive": lo_drive, "noise": noise, "dac": dac,
           "headroom": headroom, "whole": whole}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {'|'.join(BENCHES)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[sys.argv[1]](folder)
    except MeasureError as error:
        sys.exit(f"post.py {sys.argv[1]}: {error}")
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"post.py {sys.argv[1]}: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
