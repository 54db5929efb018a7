#!/usr/bin/env python3
"""Plot a wake-up run: 4f0 power and phase against the always-on run, and the sequencer's outputs."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.wakeup import F_IN, T_ENABLE  # noqa: E402
from measure import read_wrdata, settled_point, sliding_fourth, wrap_degrees  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the wake-up bench's run folder of one corner")
    parser.add_argument("--phase", default="after_edge")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    reference = read_wrdata(args.folder / "reference.txt")
    p4_ref, phase_ref = settled_point(reference.time, reference.column("v(rf_out)"), reference.column("v(src)"),
                                      F_IN, reference.time[-1] - 16 / F_IN, 16)
    record = read_wrdata(args.folder / f"{args.phase}.txt")
    t = record.time
    sliding = sliding_fourth(t, record.column("v(rf_out)"), record.column("v(src)"), F_IN, T_ENABLE,
                             window_periods=4, step_periods=1)
    after = (sliding.t_end - T_ENABLE) * 1e9

    figure, (power, phase, logic) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6))
    power.plot(after, sliding.p4_dbm - p4_ref)
    power.axhspan(-1, 1, color="0.9")
    power.set_ylim(-6, 3)
    power.set_ylabel("4f0 power\nvs always-on (dB)")
    # the phase of a 4f0 far below its final power means nothing
    shown = np.where(sliding.p4_dbm > p4_ref - 20, wrap_degrees(sliding.phase_deg - phase_ref), np.nan)
    phase.plot(after, shown)
    phase.axhspan(-10, 10, color="0.9")
    phase.set_ylim(-60, 60)
    phase.set_ylabel("4f0 phase\nvs always-on (deg)")
    for offset, name in enumerate(["bias_en", "fast_charge", "ready"]):
        logic.plot((t - T_ENABLE) * 1e9, record.column(f"v({name})") + 1.5 * offset, label=name)
    logic.set_yticks([])
    logic.set_ylabel("sequencer")
    logic.legend(loc="upper left", fontsize="small", ncol=3)
    logic.set_xlabel("time from enable (ns)")
    logic.set_xlim(-1, (t[-1] - T_ENABLE) * 1e9)
    for axis in (power, phase, logic):
        axis.grid(True, alpha=0.3)
    if args.title:
        power.set_title(args.title, fontsize="medium")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
