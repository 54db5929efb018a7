#!/usr/bin/env python3
"""Vtune trim search at typical and 27 C: 4f0, output rejection and the emitter 2f0 phase for every code."""
import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import harmonics, read_wrdata, rejection_dbc, wrap_degrees  # noqa: E402
from tools.ngspice import run as run_deck, spiceinit  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
F_IN = 19.625e9
T_STOP = 6e-9
PERIODS = 32
CODES = range(32)
# codes within this much of the strongest 4f0 are candidates
P4_FLOOR_DB = 1.0

TYPICAL = f""".lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {PDK}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib {PDK}/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib {PDK}/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib {PDK}/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.option reltol=1e-4 method=gear
.temp 27
.param vdd=2.85 vddd=1.2
.include {ROOT}/circuits/stack_core.sp
.include {ROOT}/circuits/output_buffer.sp
.include {ROOT}/circuits/bias_gen.sp
.include {ROOT}/circuits/vtune_dac.sp
.include {ROOT}/circuits/pd_switch.sp
"""

# Emitter currents through the secondary halves, read as the drop across each half's loss resistor
# (R_s1 from n_s1 to ctr, R_s2 from n_s2 to e5)
HALVES = ["v(xdut.xrf.xsb.n_s1)", "v(xdut.ctr)", "v(xdut.xrf.xsb.n_s2)", "v(xdut.xrf.e5)"]

SPICEINIT = spiceinit(digits=12)


def chosen_code():
    """The code that the benches use, from benches/include/trim.inc."""
    text = (ROOT / "benches/include/trim.inc").read_text()
    match = re.search(r"^\.param trim_code=(\d+)", text, re.M)
    if not match:
        raise RuntimeError("benches/include/trim.inc sets no trim_code")
    return int(match.group(1))


def harmonics_bench(control=True):
    """The harmonics bench without its title and .end, its body pasted in, with or without its .control."""
    bench = (ROOT / "benches/harmonics.sp").read_text().split("\n", 1)[1]
    body = (ROOT / "benches/include/harmonics.inc").read_text()
    if not control:
        body = body.split(".control")[0]
    bench = bench.replace(".include $ROOT/benches/include/harmonics.inc", body)
    bench = bench.rsplit(".end", 1)[0]
    return bench.replace("$ROOT", str(ROOT))


def deck(code, prelude):
    body = harmonics_bench(control=False)
    probes = f"v(rf_out) v(src) v(xdut.xrf.quad) {' '.join(HALVES)} v(xdut.vtune)"
    return f"""Korwa trim, code {code}
{prelude}
{body}
.param trim_code={code} fin={F_IN}
.control
set num_threads=1
save {probes}
tran 0.25p {T_STOP} 0 0.25p
set wr_singlescale
set wr_vecnames
wrdata code.txt {probes}
.endc
.end
"""


def run(code, work, prelude):
    folder = work / f"code_{code:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "code.sp").write_text(deck(code, prelude))
    run_deck(folder, folder / "code.sp", "code.txt")
    record = read_wrdata(folder / "code.txt")
    start = record.time[-1] - PERIODS / F_IN
    src = harmonics(record.time, record.column("v(src)"), F_IN, start, PERIODS)
    out = harmonics(record.time, record.column("v(rf_out)"), F_IN, start, PERIODS)
    quad = harmonics(record.time, record.column("v(xdut.xrf.quad)"), F_IN, start, PERIODS)
    column = [record.column(name) for name in HALVES]
    drops = [column[0] - column[1], column[2] - column[3]]
    emit = [harmonics(record.time, drop, F_IN, start, PERIODS) for drop in drops]
    # 2f0 residual at quad, referred to twice the input phase
    turn = np.exp(-2j * np.angle(src.phasors[1]))
    residual = quad.phasors[2] * turn
    # the two halves carry emitter current out of e4 and into e5, so antiphase reads as 0 degrees here
    split = np.degrees(np.angle(emit[0].phasors[2] / emit[1].phasors[2]))
    rejection = rejection_dbc(out)
    return {
        "code": code,
        "vtune": float(record.column("v(xdut.vtune)")[-1]),
        "residual": residual,
        "split_deg": float(split),
        "p4": float(out.power_dbm(4)),
        "rej2": float(rejection[2]),
        "rej_min": float(min(rejection.values())),
    }


def run_codes(codes, work, prelude, jobs):
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda c: run(c, work, prelude), codes))


def authority(rows, centre):
    """Emitter 2f0 phase moved from the centre code to each end, positive when the ends lie either side."""
    by_code = {r["code"]: r for r in rows}
    low = float(wrap_degrees(by_code[CODES[0]]["split_deg"] - by_code[centre]["split_deg"]))
    high = float(wrap_degrees(by_code[CODES[-1]]["split_deg"] - by_code[centre]["split_deg"]))
    sense = np.sign(high - low) or 1.0
    return -sense * low, sense * high


def choose(rows):
    """Worst output rejection, best first, among codes whose 4f0 lies within the floor."""
    strongest = max(r["p4"] for r in rows)
    candidates = [r for r in rows if r["p4"] >= strongest - P4_FLOOR_DB]
    return max(candidates, key=lambda r: r["rej_min"])


def main():
    work = ROOT / "build" / "trim"
    rows = run_codes(CODES, work, TYPICAL, int(os.environ.get("JOBS", "4")))
    print("# Generated by tools/trim_search.py (make trim): typical corner, 27 C, 0 dBm at 19.625 GHz.")
    print("# code  vtune_V  residual_2f0_mV(re, im)  |res|_mV  emitter_2f0_phase_deg  p4_dBm  rej2f0_dBc  rej_min_dBc")
    for r in rows:
        z = r["residual"] * 1e3
        print(f"{r['code']:5d}  {r['vtune']:.4f}  ({z.real:+8.3f}, {z.imag:+8.3f})  {abs(z):8.3f}  "
              f"{r['split_deg']:+8.2f}  {r['p4']:7.2f}  {r['rej2']:7.2f}  {r['rej_min']:7.2f}")
    best = choose(rows)
    down, up = authority(rows, best["code"])
    print(f"# chosen code {best['code']}: worst output rejection {best['rej_min']:.2f} dBc among codes with 4f0 "
          f"within {P4_FLOOR_DB:g} dB of the strongest; {best['code']} codes from the bottom end and "
          f"{CODES[-1] - best['code']} from the top end")
    print(f"# emitter 2f0 phase moved from the chosen code: {down:.2f} deg down to code 0, "
          f"{up:.2f} deg up to code {CODES[-1]}")


if __name__ == "__main__":
    main()
