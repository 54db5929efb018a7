#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "sequencer"
RTL = ROOT / "rtl" / "wake_sequencer.sv"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
CELL_MODELS = [STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v"]

sys.path.insert(0, str(ROOT))
from tools.synth_sequencer import synthesise  # noqa: E402


class BenchError(Exception):
    pass


def run(command, log, environment=None):
    with open(log, "w") as out:
        result = subprocess.run([str(part) for part in command], cwd=ROOT, env=environment,
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise BenchError("%s failed (exit %d), see %s:\n%s" % (command[0], result.returncode, log, "\n".join(tail)))
    return log.read_text(errors="replace")


def simulate(name, top, sources, folder, figure):
    program = folder / f"{name}.vvp"
    library = [item for model in CELL_MODELS for item in ("-l", model)]
    run(["iverilog", "-g2012", "-s", top, "-o", program, *sources, *library], folder / f"{name}_compile.log")
    text = run(["vvp", "-n", program], folder / f"{name}.log")
    found = re.findall(rf"^{figure} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} values of {figure}, see {folder / (name + '.log')}")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    folder.mkdir(parents=True, exist_ok=True)
    for model in CELL_MODELS:
        if not model.is_file():
            raise BenchError(f"no cell models at {model}")

    failures = simulate("sequencer_bench", "wake_sequencer_tb",
                        [BENCH / "wake_sequencer_tb.sv", BENCH / "macro_standin.sv", RTL], folder, "failures")
    netlist = synthesise(folder)
    unknown = simulate("sequencer_reset", "reset_tb", [BENCH / "reset_tb.sv", netlist], folder, "unknown_outputs")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"sequencer: {error}", file=sys.stderr)
        sys.exit(1)
