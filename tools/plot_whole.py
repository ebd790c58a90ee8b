#!/usr/bin/env python3

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import post  # noqa: E402

USAGE = "usage: python3 tools/plot_whole.py RUN_FOLDER OUTPUT.png TITLE"


def main():
    if len(sys.argv) != 4:
        sys.exit(USAGE)
    folder, target, title = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    data = measure.read_wrdata(folder / "whole.txt", ["if", "supply", "clock", "done"])
    levels = post.stimulus(folder, "stimulus.txt")
    time = data["time"] * 1e9
    shown = time > 1e9 * levels["lo_delay"] - 5
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time[shown], 1e3 * data["if"][shown], linewidth=0.6)
    upper.set_ylabel("v(ifp) - v(ifn) (mV)")
    upper.set_title(title, fontsize=9)
    upper.grid(alpha=0.3)
    low, high = upper.get_ylim()
    release, *windows = post.whole_windows(levels["lo_delay"])
    marks = ((levels["lo_delay"], "LO on", 0.92), (release, "reset released", 0.8), (levels["rf_delay"], "RF on", 0.92))
    for at, label, height in marks:
        upper.axvline(1e9 * at, color="grey", linewidth=0.6, linestyle="--")
        upper.text(1e9 * at + 0.3, low + (high - low) * height, label, fontsize=7)
    for first, last in windows:
        upper.axvspan(1e9 * first, 1e9 * last, color="grey", alpha=0.12, linewidth=0)
    lower.plot(time[shown], data["done"][shown], linewidth=0.8)
    lower.set_ylabel("done (V)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    main()
