#!/usr/bin/env python3
"""Stopped-clock bench: the clock held low or high from before enable, bias blocks and sequencer only."""
import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from benches.bias_wake import FINE_STEP, T_ENABLE, crossing, iref_source, reference, sequencer, write_deck  # noqa: E402
from measure import read_wrdata  # noqa: E402
from tools.ngspice import run, write_spiceinit  # noqa: E402

CLOCKS = ("low", "high")
STOP = 40e-9
# the DC current is averaged over the last AVERAGE of the record, well after the timer has run out
AVERAGE = 5e-9
PROBES = ["i(vvcc)", "v(ready)", "v(fast_charge)", "v(xbias.xbg.fc_q)", "v(xbias.xbg.fc_d)"]


def held(folder, clock):
    name = f"clock_{clock}"
    body = [iref_source(T_ENABLE), *sequencer(clock)]
    deck = write_deck(folder, name, body, PROBES, STOP, step=FINE_STEP)
    run(folder, deck, f"{name}.txt")
    return read_wrdata(Path(folder) / f"{name}.txt")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    write_spiceinit(folder)

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        ref_job = pool.submit(reference, folder)
        jobs = {clock: pool.submit(held, folder, clock) for clock in CLOCKS}
        ref = ref_job.result()
        records = {clock: job.result() for clock, job in jobs.items()}

    ref_ua = -ref["i(vvcc)"] * 1e6
    print(f"always_on_ua = {ref_ua:.6g}")
    for clock, rec in records.items():
        t = rec.time
        fc_q = rec.column("v(xbias.xbg.fc_q)")
        fc_on = crossing(t, fc_q, vdd / 2, True, T_ENABLE)
        fc_off = crossing(t, fc_q, vdd / 2, False, fc_on or T_ENABLE)
        # fc_q is the fast-charge request inside the bias generator, as fast_charge is outside it;
        # the filter switches open on it and the copies switch off on fc_d after the release chain
        copies_off = crossing(t, rec.column("v(xbias.xbg.fc_d)"), vdd / 2, False, fc_off or T_ENABLE)
        if fc_on is None or fc_off is None or copies_off is None:
            raise RuntimeError(f"clock {clock}: fast charge never started or never ended")
        late = t >= t[-1] - AVERAGE
        current = -np.trapezoid(rec.column("i(vvcc)")[late], t[late]) / (t[late][-1] - t[late][0]) * 1e6
        print(f"charge_end_ns = {(fc_off - T_ENABLE) * 1e9:.6g}")
        print(f"charge_end_ns_clock_{clock} = {(fc_off - T_ENABLE) * 1e9:.6g}")
        print(f"copies_off_ns_clock_{clock} = {(copies_off - T_ENABLE) * 1e9:.6g}")
        print(f"vcc_ua_clock_{clock} = {current:.6g}")
        print(f"excess_ua = {current - ref_ua:.6g}")
        print(f"excess_ua_clock_{clock} = {current - ref_ua:.6g}")
        print(f"ready_max_v = {float(np.max(rec.column('v(ready)'))):.6g}")
        print(f"fast_charge_port_v_clock_{clock} = {float(rec.column('v(fast_charge)')[-1]):.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"stopped_clock: {error}", file=sys.stderr)
        sys.exit(1)
