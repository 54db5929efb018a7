#!/usr/bin/env python3
"""Power-down with capacitance on the iref pin: the macro biased, enable dropped, drive off.

The pin's capacitance is the row's swept parameter (SIGNOFF_CPIN, in farads with a SPICE suffix;
0 leaves the capacitor out). The reference current leaves with enable, so after entry the pin
holds only its own charge. The bench reads the current from every supply 20 to 25 ns after
enable falls, and the pin's and the mirror rail's voltages at the end.
"""
import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from measure import charge, read_wrdata, running_mean  # noqa: E402
from tools.ngspice import inline, run, write_spiceinit  # noqa: E402

T_OFF = 1e-9                # enable falls; the deck's t_off
READ_FROM = 20e-9           # the reading starts this long after entry
READ_FOR = 5e-9
T_STOP = T_OFF + READ_FROM + READ_FOR
STEP = 10e-12               # record and largest step; undriven, the edges set the steps
SAVED = ["i(vvcc)", "i(vvddd)", "v(iref)", "v(xdut.xbias.nbias)"]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


def farads(text):
    """A capacitance as the row writes it, a number with an optional SPICE suffix."""
    text = text.strip().lower()
    return float(text[:-1]) * SUFFIX[text[-1]] if text[-1] in SUFFIX else float(text)


def write_deck(folder, cpin):
    capacitor = [f"cpin iref 0 {cpin:.6g}"] if cpin > 0 else []
    lines = [
        "Korwa power-down with capacitance on the iref pin",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *inline(ROOT / "benches/powerdown_pin.sp", ROOT)[1:-1],
        *capacitor,
        ".control",
        "set num_threads=1",
        f"save {' '.join(SAVED)}",
        f"tran {STEP:.9g} {T_STOP:.9g} 0 {STEP:.9g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata pin.txt {' '.join(SAVED)}",
        ".endc",
        ".end",
    ]
    deck = folder / "pin.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cpin = farads(os.environ["SIGNOFF_CPIN"])
    write_spiceinit(folder)
    run(folder, write_deck(folder, cpin), "pin.txt")
    record = read_wrdata(folder / "pin.txt")
    time = record.time
    supplies = charge(time, -(record.column("i(vvcc)") + record.column("i(vvddd)")) * 1e6)
    mean = running_mean(time, supplies, READ_FOR, [T_STOP])[0]
    print(f"ipd_pin_ua = {mean:.6g}")
    print(f"iref_end_v = {record.column('v(iref)')[-1]:.6g}")
    print(f"nbias_end_v = {record.column('v(xdut.xbias.nbias)')[-1]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"powerdown_pin: {error}", file=sys.stderr)
        sys.exit(1)
