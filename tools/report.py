#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import run_bench

SIM_FIGURES = [
    ("gain", "whole", "gain_db", "dB", "after calibration"),
    ("gain at -22 dBm", "compression", "gain_large_db", "dB", "reset code"),
    ("IF offset", "whole", "offset_after_mv", "mV", "after calibration"),
    ("supply current", "whole", "idd_ma", "mA", "after calibration"),
]
MODEL_FIGURES = [
    ("model gain", "gain_db", "model, fitted from block runs at the corner"),
    ("transistor gain", "transistor_gain_db", "transistors with the extracted core, mixer bench"),
    ("difference", "gain_error_db", "model against transistors, magnitude"),
]
CAL_FIGURES = [
    ("code", "code", ""),
    ("cycles", "cal_cycles", ""),
    ("offset before trim", "offset_before_mv", "mV"),
    ("offset after trim", "offset_after_mv", "mV"),
]


def run_all(benches, corner, view, seed=None):
    with ThreadPoolExecutor(len(benches)) as pool:
        futures = {bench: pool.submit(run_bench.run, bench, corner, seed, view=view) for bench in benches}
        return {bench: run_bench.figures(future.result()[1]) for bench, future in futures.items()}


def pick(found, bench, name):
    if name not in found[bench]:
        raise RuntimeError(f"the {bench} bench printed no {name}")
    return found[bench][name]


def sim(corner, view):
    found = run_all(sorted({bench for _, bench, _, _, _ in SIM_FIGURES}), corner, view)
    for label, bench, name, unit, state in SIM_FIGURES:
        print(f"{label:<16} {pick(found, bench, name):8.2f} {unit:<3} {view} core, {bench} bench, {state}, corner {corner}")


def cal(corner, seed, view):
    found = run_all(["whole"], corner, view, seed)
    for label, name, unit in CAL_FIGURES:
        value = pick(found, "whole", name)
        figure = f"{value:8.2f}" if unit else f"{value:8.0f}"
        print(f"{label:<19} {figure} {unit:<3} {view} core, whole bench, mismatch sample {seed}, corner {corner}")


def model(corner):
    folder, text = run_bench.run_command("model", corner)
    found = {"model": run_bench.figures(text)}
    for label, name, source in MODEL_FIGURES:
        print(f"{label:<16} {pick(found, 'model', name):8.2f} dB  {source}, corner {corner}")
    print(f"runs in {run_bench.shown(folder)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("job", choices=["sim", "cal", "model"])
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--seed", default="")
    parser.add_argument("--view", default="extracted")
    args = parser.parse_args()
    try:
        run_bench.corner_of(args.corner)
        run_bench.view_of(args.view)
        if args.job == "sim":
            sim(args.corner, args.view)
        elif args.job == "model":
            model(args.corner)
        else:
            seed = run_bench.seed_of(args.seed)
            if seed is None:
                raise run_bench.UsageError("make cal needs SEED, a whole number of 1 or more")
            cal(args.corner, seed, args.view)
    except (run_bench.UsageError, RuntimeError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
