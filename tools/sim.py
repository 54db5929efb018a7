#!/usr/bin/env python3
"""One run of the macro at typical, 78.5 GHz and 0 dBm: spectrum, DC power and a plot in build/sim."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import harmonics, read_wrdata  # noqa: E402
from tools.ngspice import run  # noqa: E402
from tools.trim_search import F_IN, SPICEINIT, TYPICAL, harmonics_bench  # noqa: E402

PERIODS = 16
VDD, VDDD = 2.85, 1.2
LABELS = {1: "f0", 2: "2f0", 3: "3f0", 4: "4f0", 5: "5f0"}


def simulate(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "sim.sp").write_text(f"Korwa at typical\n{TYPICAL}\n{harmonics_bench()}.end\n")
    run(folder, folder / "sim.sp", "harmonics.txt")
    return read_wrdata(folder / "harmonics.txt")


def plot(record, out, start, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (wave, bars) = plt.subplots(1, 2, figsize=(8, 3))
    late = record.time >= record.time[-1] - 4 / F_IN
    wave.plot((record.time[late] - record.time[late][0]) * 1e12, record.column("v(rf_out)")[late] * 1e3)
    wave.set_xlabel("time (ps)")
    wave.set_ylabel("rf_out (mV)")
    orders = list(LABELS)
    floor = -80
    bars.bar([LABELS[k] for k in orders], [out.power_dbm(k) - floor for k in orders], bottom=floor)
    bars.set_ylabel("power into 50 ohm (dBm)")
    bars.set_ylim(floor, 10)
    figure.suptitle(f"Korwa, typical, {4 * F_IN / 1e9:g} GHz out, 0 dBm in")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    folder = ROOT / "build" / "sim"
    record = simulate(folder)
    start = record.time[-1] - PERIODS / F_IN
    out = harmonics(record.time, record.column("v(rf_out)"), F_IN, start, PERIODS)
    supplies = [(record.column("i(vvcc)"), VDD), (record.column("i(vvddd)"), VDDD)]
    pdc = sum(abs(harmonics(record.time, current, F_IN, start, PERIODS, orders=1).dc) * volts
              for current, volts in supplies)
    print(f"Korwa at typical (2.85 V, 27 C), {F_IN / 1e9:g} GHz in at 0 dBm, {PERIODS} periods ending at "
          f"{record.time[-1] * 1e9:.1f} ns")
    print("harmonic  GHz     dBm     dBc")
    for order, label in LABELS.items():
        dbc = out.power_dbm(order) - out.power_dbm(4)
        print(f"{label:8s} {order * F_IN / 1e9:6.2f} {out.power_dbm(order):7.2f} {dbc:7.2f}")
    print(f"DC power {pdc * 1e3:.1f} mW")
    plot(record, out, start, folder / "output.png")
    print(f"plot: {folder / 'output.png'}")


if __name__ == "__main__":
    main()
