"""Timing diagram of the control block from tb_timing's trace."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TRACE = ROOT / "build" / "logic" / "timing.csv"
PLOT = ROOT / "doc" / "plots" / "ctrl_timing.png"
PINS = ["rst_n", "enable_request", "low_gain_request", "enable", "low_gain", "fast_settle", "ready"]


def main():
    if not TRACE.is_file():
        sys.exit(f"{TRACE} missing: make timing")
    with open(TRACE) as file:
        rows = list(csv.DictReader(file))
    if not rows:
        sys.exit(f"{TRACE} holds no samples")
    time = [float(row["time_ns"]) / 1000 for row in rows]

    figure, axes = plt.subplots(2, 1, figsize=(8, 4.6), sharex=True,
                                gridspec_kw={"height_ratios": [3, 1.2]})
    for index, pin in enumerate(PINS):
        level = len(PINS) - 1 - index
        values = [level * 1.5 + 0.9 * int(row[pin]) for row in rows]
        axes[0].step(time, values, where="post", color="tab:blue", linewidth=1)
    axes[0].set_yticks([level * 1.5 + 0.45 for level in range(len(PINS))])
    axes[0].set_yticklabels(list(reversed(PINS)))
    axes[0].tick_params(axis="y", length=0)
    for side in ("top", "right", "left"):
        axes[0].spines[side].set_visible(False)

    envelope = [1000 * float(row["envelope_v"]) for row in rows]
    axes[1].plot(time, envelope, color="tab:red", linewidth=1)
    axes[1].set_ylabel("output peak (mV)")
    axes[1].set_xlabel("time (us)")
    axes[1].grid(alpha=0.3)
    figure.suptitle("Control block and model at ss_hot, -40 dBm at 4 GHz (make timing)", fontsize=10)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=90)
    print(f"wrote {PLOT}")


if __name__ == "__main__":
    main()
