#!/usr/bin/env python3
"""Late-reference bench: iref arrives 15, 30 and 100 ns after enable, bias blocks and sequencer only."""
import concurrent.futures
import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from benches.bias_wake import (CHARGED, FINE_STEP, STEP, T_ENABLE, crossing, iref_source, reference,  # noqa: E402
                               sequencer, settled_after, write_deck)
from measure import read_wrdata  # noqa: E402
from tools.ngspice import run, write_spiceinit  # noqa: E402

LATE = {"late15": 15e-9, "late30": 30e-9, "late100": 100e-9}
# iref on the enable edge, for comparison with the wake-up of the whole macro; not judged
ON_TIME = {"on_time": 0.0}
BAND = 3e-3
# ready comes about 20 ns after the flag; the rest shows that the nodes stay put
TAIL = 27e-9
PROBES = ["v(ready)", "v(fast_charge)", "v(iref_ok)", "v(xbias.xbg.fc_q)", *[f"v({n})" for n in CHARGED.values()]]


def woken(folder, name, late):
    body = [iref_source(T_ENABLE + late), *sequencer("running")]
    deck = write_deck(folder, name, body, PROBES, T_ENABLE + late + TAIL, step=FINE_STEP if late == 0 else STEP)
    run(folder, deck, f"{name}.txt")
    return read_wrdata(Path(folder) / f"{name}.txt")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    write_spiceinit(folder)

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        ref_job = pool.submit(reference, folder)
        jobs = {name: pool.submit(woken, folder, name, late) for name, late in {**LATE, **ON_TIME}.items()}
        ref = ref_job.result()
        records = {name: job.result() for name, job in jobs.items()}

    settled = {label: ref[f"v({node})"] for label, node in CHARGED.items()}
    for label, value in settled.items():
        print(f"settled_v_{label} = {value:.6g}")

    for name, late in {**LATE, **ON_TIME}.items():
        rec = records[name]
        t = rec.time
        t_iref = T_ENABLE + late
        flag = crossing(t, rec.column("v(iref_ok)"), vddd / 2, True)
        ready = crossing(t, rec.column("v(ready)"), vddd / 2, True, T_ENABLE)
        charge_end = crossing(t, rec.column("v(fast_charge)"), vddd / 2, False, T_ENABLE)
        fc_q = rec.column("v(xbias.xbg.fc_q)")
        fc_on = crossing(t, fc_q, vdd / 2, True, T_ENABLE)
        fc_off = crossing(t, fc_q, vdd / 2, False, fc_on or T_ENABLE)
        if None in (flag, ready, charge_end, fc_on, fc_off):
            raise RuntimeError(f"{name}: the flag, ready or the end of fast charge never crossed")
        worst = max(settled_after(t, rec.column(f"v({node})"), settled[label], BAND)
                    for label, node in CHARGED.items())
        print(f"flag_after_iref_ns_{name} = {(flag - t_iref) * 1e9:.6g}")
        print(f"ready_ns_{name} = {(ready - T_ENABLE) * 1e9:.6g}")
        print(f"ready_after_iref_ns_{name} = {(ready - t_iref) * 1e9:.6g}")
        print(f"charge_end_ns_{name} = {(charge_end - T_ENABLE) * 1e9:.6g}")
        print(f"switch_release_ns_{name} = {(fc_off - T_ENABLE) * 1e9:.6g}")
        if name in LATE:
            print(f"ready_margin_filter_ns = {(ready - worst) * 1e9:.6g}")
        print(f"ready_margin_filter_ns_{name} = {(ready - worst) * 1e9:.6g}")
        for label, node in CHARGED.items():
            error = abs(float(rec.column(f"v({node})")[t >= ready][0]) - settled[label])
            print(f"ready_error_mv_{label}_{name} = {error * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"late_iref: {error}", file=sys.stderr)
        sys.exit(1)
