#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

IF_HZ = 0.5e9
RF_HZ = 122.5e9
SETTLED = (73e-9, 77e-9)  # two IF periods, 3 ns after the LO and RF start


def stimulus(folder, name):
    """The source amplitudes that a deck wrote, as {name: volts}."""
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


def conversion(folder, data_file, stimulus_file):
    """Gain in dB and the IF, RF base and buffer input amplitudes of one settled run."""
    data = measure.read_wrdata(folder / data_file, ["if", "rf_base", "buffer_in"])
    available = stimulus(folder, stimulus_file)["arf"]
    time = data["time"]
    if_amplitude = measure.amplitude(time, data["if"], IF_HZ, *SETTLED)
    return {
        "gain_db": measure.db(if_amplitude / available),
        "rf_base_mv": 1e3 * measure.amplitude(time, data["rf_base"], RF_HZ, *SETTLED),
        "buffer_in_mv": 1e3 * measure.amplitude(time, data["buffer_in"], IF_HZ, *SETTLED),
    }


def mixer(folder):
    return conversion(folder, "mixer.txt", "mixer_stimulus.txt")


def compression(folder):
    small = conversion(folder, "small.txt", "small_stimulus.txt")
    large = conversion(folder, "large.txt", "large_stimulus.txt")
    return {"gain_small_db": small["gain_db"], "gain_large_db": large["gain_db"],
            "delta_db": small["gain_db"] - large["gain_db"],
            "buffer_in_mv": large["buffer_in_mv"], "rf_base_mv": large["rf_base_mv"]}


def lo_drive(folder):
    full = conversion(folder, "full.txt", "full_stimulus.txt")
    half = conversion(folder, "half.txt", "half_stimulus.txt")
    return {"gain_full_db": full["gain_db"], "gain_half_db": half["gain_db"], "drop_db": full["gain_db"] - half["gain_db"]}


BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 100.0


def noise(folder):
    """Double-sideband noise figure from the output noise of the four held states and the transient gain."""
    gain = conversion(folder, "mixer.txt", "stimulus.txt")["gain_db"]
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
    return {"gain_db": gain, "output_nv": 1e9 * output ** 0.5, "nf_dsb_db": 10 * math.log10(output / source)}


# WHOLE BENCH
# The windows count from the LO start, which the deck writes to its stimulus file. Reset is released
# 3 ns after it on a falling clock edge, and the search raises done on its 13th rising clock edge,
# about 25.1 ns later. A later done fails the run instead of moving the windows.

RELEASE = 3e-9                  # reset released on a falling clock edge
BEFORE = (2e-9, 3e-9)
TRIMMED = (29.5e-9, 31.5e-9)    # offset after trim and clock leakage, RF off
GAIN = (33.5e-9, 37.5e-9)       # two IF periods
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

    leakage = measure.phasor(time, signal, IF_HZ, *trimmed)
    wanted = measure.phasor(time, signal, IF_HZ, *gain) - leakage
    return {
        "offset_before_mv": 1e3 * abs(measure.mean(time, signal, *before)),
        "offset_after_mv": 1e3 * abs(measure.mean(time, signal, *trimmed)),
        "leakage_mv": 1e3 * abs(leakage),
        "gain_db": measure.db(abs(wanted) / levels["arf"]),
        "idd_ma": -1e3 * measure.mean(time, data["supply"], *gain),
        "cal_cycles": cycles_to_done(time, data["clock"], finished, threshold, release),
        "cmp_setup_ns": 1e9 * setup,
        "cmp_delay_ns": 1e9 * delay,
    }


BENCHES = {"mixer": mixer, "compression": compression, "lo_drive": lo_drive, "noise": noise, "whole": whole}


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
