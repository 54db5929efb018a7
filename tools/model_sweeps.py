#!/usr/bin/env python3
"""Model sweeps: the model bench's fit at each corner, then input power and frequency sweeps against transistor points."""
import concurrent.futures
import datetime
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from measure import read_wrdata  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIG = "signoff/korwa.toml"
CORNERS = ["typical", "slow", "slow_hot", "fast"]
POWERS_DBM = [float(p) for p in range(-10, 7)]
FREQUENCIES = [19e9 + 0.125e9 * step for step in range(11)]
BAND_EDGES = [19e9, 20.25e9]
PROCESSES = 4
WORK = ROOT / "build/model_sweeps"
ORDERS = [1, 2, 3, 4, 5]


def fit_corner(corner):
    """The model bench at one corner, through signoff, with at most PROCESSES ngspice runs at once."""
    out = WORK / corner
    shutil.rmtree(out, ignore_errors=True)
    environment = dict(os.environ, MODEL_PROCESSES=str(PROCESSES))
    done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(out)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    folder = out / "spec/model" / corner
    (WORK / f"{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "fit.json").exists():
        raise RuntimeError(f"model bench failed at {corner}; see {WORK / f'{corner}.log'}")
    return folder


def main():
    began = datetime.datetime.now(datetime.timezone.utc)
    WORK.mkdir(parents=True, exist_ok=True)
    failures = []
    fits = {}

    # FIT AT EACH CORNER
    for corner in CORNERS:
        try:
            folder = fit_corner(corner)
            fits[corner] = (folder, json.loads((folder / "fit.json").read_text()))
        except Exception as error:
            failures.append(str(error))

    # DECKS
    jobs = {}
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    for corner, (folder, result) in fits.items():
        edges = folder / "band_edges"
        edges.mkdir(exist_ok=True)
        (edges / ".spiceinit").write_text(model.SPICEINIT.format(pdk=pdk))
        # the corner's own header and extracted netlist, as the bench had them
        os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
        os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
        for fin in BAND_EDGES:
            name = f"edge_{fin / 1e9:.4g}".replace(".", "p")
            deck = model.reference_deck(edges, name, fin, model.REFERENCE_AMPLITUDE)
            jobs[(corner, "transistor", fin)] = (edges, deck, f"{name}.txt")
        sweeps = folder / "sweeps"
        sweeps.mkdir(exist_ok=True)
        shutil.copy(folder / "korwa.osdi", sweeps / "korwa.osdi")
        parameters = result["parameters"]
        for dbm in POWERS_DBM:
            name = f"power_{dbm:+.0f}".replace("+", "p").replace("-", "m")
            deck = model.model_deck(sweeps, name, parameters, model.F_IN, model.drive_amplitude(dbm))
            jobs[(corner, "power", dbm)] = (sweeps, deck, f"{name}.txt")
        for fin in FREQUENCIES:
            name = f"frequency_{fin / 1e6:.0f}"
            deck = model.model_deck(sweeps, name, parameters, fin, model.REFERENCE_AMPLITUDE)
            jobs[(corner, "frequency", fin)] = (sweeps, deck, f"{name}.txt")

    # RUNS
    levels = {}
    with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
        futures = {key: pool.submit(model.simulate, *job) for key, job in jobs.items()}
        for key, future in futures.items():
            corner, kind, value = key
            folder, deck, record = jobs[key]
            fin = value if kind in ("frequency", "transistor") else model.F_IN
            try:
                future.result()
                levels[key] = model.output_levels(read_wrdata(folder / record), fin)
            except Exception as error:
                failures.append(f"{corner} {kind} {value:g}: {error}")

    # TRANSISTOR POINTS AT 78.5 GHZ
    transistor_power = {}
    for corner, (folder, result) in fits.items():
        points = {}
        for dbm in result["fit_drives_dbm"]:
            name = f"fit_{dbm:+d}".replace("+", "p").replace("-", "m")
            points[float(dbm)] = model.output_levels(read_wrdata(folder / f"{name}.txt"), model.F_IN)
        points[0.0] = {int(k): v for k, v in result["reference"]["reference"].items()}
        transistor_power[corner] = points
        levels[(corner, "transistor", model.F_IN)] = points[0.0]

    write_document(began, fits, levels, transistor_power, failures)
    plot_power(fits, levels, transistor_power)
    plot_frequency(fits, levels)
    print(f"failures = {len(failures)}")
    return 1 if failures else 0


# DOCUMENT
def write_document(began, fits, levels, transistor_power, failures):
    lines = [
        f"Generated by tools/model_sweeps.py (`make model-sweeps`), run {began:%Y-%m-%d %H:%M} UTC.",
        "",
        "# Model sweeps",
        "",
        "We fit the Verilog-A model `model/korwa.va` at each corner with the model bench (benches/model.py),",
        "then sweep the model alone over input power at 78.5 GHz and over frequency at 0 dBm, every harmonic",
        "at rf_out into 50 ohm. The transistor points are the bench's fit drives (the RF block with each bias",
        "node fed from the whole macro's operating point through the bias blocks' output resistance), the",
        "bench's whole-macro reference at 0 dBm, and whole-macro runs at 19 and 20.25 GHz and 0 dBm made by",
        "this script. 0 dBm at 78.5 GHz is not a fit drive, so it is the model's interpolation.",
        "",
        "The model puts each unwanted harmonic (f0, 2f0, 3f0, 5f0) at rf_out as a current whose amplitude and",
        "phase are fitted at each fit drive, the RF block's harmonic at rf_out less what the model's chain",
        "already puts there. Against input power the model therefore meets the RF block at the fit drives and",
        "interpolates between them; at 0 dBm its distance from the whole macro is that of the interpolation",
        "and of the RF block against the whole macro. The currents are fitted at 78.5 GHz only and follow the",
        "drive level, not the frequency, so over frequency the model's unwanted harmonics stay near their",
        "levels at 78.5 GHz; the band-edge rows of the last table say how far that is from the whole macro.",
        "",
        "Failures: " + ("none." if not failures else ""),
    ]
    lines += [f"- {failure}" for failure in failures]
    lines += ["", "## 4f0 against input power at 78.5 GHz", "",
              "Model 4f0 in dBm, and the transistor's where a run exists (RF block at the fit drives, whole macro at 0 dBm).", ""]
    header = "| Input (dBm) | " + " | ".join(f"{c} model | {c} transistor" for c in fits) + " |"
    lines += [header, "|" + "---|" * (1 + 2 * len(fits))]
    for dbm in POWERS_DBM:
        cells = [f"{dbm:+.0f}"]
        for corner in fits:
            value = levels.get((corner, "power", dbm), {}).get(4)
            point = transistor_power[corner].get(dbm, {}).get(4)
            cells += [f"{value:.2f}" if value is not None else "failed", f"{point:.2f}" if point is not None else ""]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "## 4f0 against frequency at 0 dBm", "",
              "Model 4f0 in dBm, and the whole macro's at 19, 19.625 and 20.25 GHz.", ""]
    lines += [header.replace("Input (dBm)", "fin (GHz)"), "|" + "---|" * (1 + 2 * len(fits))]
    for fin in FREQUENCIES:
        cells = [f"{fin / 1e9:.3f}"]
        for corner in fits:
            value = levels.get((corner, "frequency", fin), {}).get(4)
            point = next((levels[(corner, "transistor", edge)][4] for edge in BAND_EDGES + [model.F_IN]
                          if abs(edge - fin) < 1e6 and (corner, "transistor", edge) in levels), None)
            cells += [f"{value:.2f}" if value is not None else "failed", f"{point:.2f}" if point is not None else ""]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "## Rejection at 0 dBm and 78.5 GHz", "",
              "4f0 less each other harmonic at rf_out, in dBc, model against the whole macro.", "",
              "| Corner | f0 | 2f0 | 3f0 | 5f0 |", "|---|---|---|---|---|"]
    for corner in fits:
        for kind, key in (("model", (corner, "power", 0.0)), ("transistor", (corner, "transistor", model.F_IN))):
            if key not in levels:
                continue
            row = levels[key]
            lines.append(f"| {corner} {kind} | " + " | ".join(f"{row[4] - row[k]:.1f}" for k in (1, 2, 3, 5)) + " |")
    lines += ["", "## Model less transistor at rf_out", "",
              "Each harmonic at rf_out, model less transistor in dB, wherever both exist: the fit drives and 0 dBm at",
              "78.5 GHz, and the whole macro at 19 and 20.25 GHz and 0 dBm (input frequencies).", "",
              "| Corner | Point | f0 | 2f0 | 3f0 | 4f0 | 5f0 |", "|---|---|---|---|---|---|---|"]
    for corner in fits:
        pairs = [(f"{dbm:+.0f} dBm, 78.5 GHz", (corner, "power", dbm), point)
                 for dbm, point in sorted(transistor_power[corner].items())]
        pairs += [(f"0 dBm, fin {edge / 1e9:.5g} GHz", (corner, "frequency", edge), levels.get((corner, "transistor", edge)))
                  for edge in BAND_EDGES]
        for label, key, point in pairs:
            if key not in levels or point is None:
                continue
            row = levels[key]
            lines.append(f"| {corner} | {label} | " + " | ".join(f"{row[k] - point[k]:+.1f}" for k in ORDERS) + " |")
    lines += ["", "Figures: doc/model_power_sweep.png and doc/model_frequency_sweep.png.", ""]
    (ROOT / "doc/model_sweeps.md").write_text("\n".join(lines))


# PLOTS
def plot_power(fits, levels, transistor_power):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12, 3.2), sharey=True, dpi=80)
    for axis, corner in zip(np.atleast_1d(axes), CORNERS):
        axis.set_title(corner)
        axis.set_xlabel("input (dBm)")
        for order in ORDERS:
            points = [(dbm, levels[(corner, "power", dbm)][order]) for dbm in POWERS_DBM
                      if (corner, "power", dbm) in levels]
            if points:
                axis.plot(*zip(*points), lw=2 if order == 4 else 1, label=f"{order}f0 model")
                seen = sorted(transistor_power.get(corner, {}).items())
                axis.plot([d for d, _ in seen], [v[order] for _, v in seen], "o", ms=3,
                          color=axis.lines[-1].get_color())
        axis.grid(True, alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("at rf_out (dBm), dots: transistors")
    np.atleast_1d(axes)[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/model_power_sweep.png")


def plot_frequency(fits, levels):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12, 3.2), sharey=True, dpi=80)
    for axis, corner in zip(np.atleast_1d(axes), CORNERS):
        axis.set_title(corner)
        axis.set_xlabel("fin (GHz)")
        for order in ORDERS:
            points = [(fin / 1e9, levels[(corner, "frequency", fin)][order]) for fin in FREQUENCIES
                      if (corner, "frequency", fin) in levels]
            if points:
                axis.plot(*zip(*points), lw=2 if order == 4 else 1, label=f"{order}f0 model")
                seen = [(fin / 1e9, levels[(corner, "transistor", fin)][order])
                        for fin in sorted(BAND_EDGES + [model.F_IN]) if (corner, "transistor", fin) in levels]
                axis.plot([f for f, _ in seen], [v for _, v in seen], "o", ms=3, color=axis.lines[-1].get_color())
        axis.grid(True, alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("at rf_out (dBm), dots: transistors")
    np.atleast_1d(axes)[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/model_frequency_sweep.png")


if __name__ == "__main__":
    sys.exit(main())
