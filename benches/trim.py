#!/usr/bin/env python3
"""Trim bench: codes 0, the chosen code and 31 on the signed-off netlist, and the emitter 2f0 phase moved each way."""
import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from tools.trim_search import CODES, authority, chosen_code, run_codes  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    prelude = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}"
    code = chosen_code()
    rows = run_codes([CODES[0], code, CODES[-1]], folder, prelude, 3)
    down, up = authority(rows, code)
    chosen = next(r for r in rows if r["code"] == code)
    print(f"trim_code = {code}")
    print(f"phase_down_deg = {down:.6g}")
    print(f"phase_up_deg = {up:.6g}")
    for r in rows:
        print(f"vtune_v_code{r['code']} = {r['vtune']:.6g}")
        print(f"p4_dbm_code{r['code']} = {r['p4']:.6g}")
        print(f"rejection_min_dbc_code{r['code']} = {r['rej_min']:.6g}")
    print(f"emitter_phase_deg = {chosen['split_deg']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
