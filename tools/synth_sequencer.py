#!/usr/bin/env python3
"""Synthesise the wake-up sequencer onto the kit's cells: a JSON and a Verilog netlist."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wake_sequencer.sv"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SYNTH_LIB = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def synthesise(folder, log=None):
    """Write wake_sequencer.json and wake_sequencer_cells.v into folder and return the latter."""
    folder = Path(folder)
    netlist = folder / "wake_sequencer_cells.v"
    script = "; ".join([
        f"read_liberty -lib {SYNTH_LIB}",
        f"read_slang {RTL} --top wake_sequencer",
        "hierarchy -top wake_sequencer",
        "synth -top wake_sequencer -flatten",
        f"dfflibmap -liberty {SYNTH_LIB}",
        f"abc -liberty {SYNTH_LIB}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean",
        f"stat -liberty {SYNTH_LIB}",
        f"write_json {folder / 'wake_sequencer.json'}",
        f"write_verilog -noattr {netlist}",
    ])
    log = Path(log) if log else folder / "sequencer_synth.log"
    # Yosys's abc can hang with a long TMPDIR
    with open(log, "w") as out:
        code = subprocess.call(["yosys", "-q", "-p", script], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                               env=dict(os.environ, TMPDIR="/tmp"))
    if code != 0 or not netlist.is_file():
        raise RuntimeError(f"synthesis failed (exit {code}), see {log}")
    return netlist


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    try:
        synthesise(parser.parse_args().folder)
    except RuntimeError as error:
        print(f"synth_sequencer: {error}", file=sys.stderr)
        sys.exit(1)
