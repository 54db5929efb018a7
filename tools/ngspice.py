"""ngspice set-up and batch runs shared by the command benches: one thread and the kit's compiled device models."""
import os
import re
import subprocess
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]

# any error line, an interrupted run or a collapsed time step fails a run, whatever ngspice exits with
FAILED = re.compile(r"Error|error:|simulation interrupted|Timestep too small")


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


def spiceinit(digits=10):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", f"set numdgt={digits}"]
    lines += [f"osdi {PDK}/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder, digits=10):
    (Path(folder) / ".spiceinit").write_text(spiceinit(digits))


def run(folder, deck, needs=None):
    """Run one deck in batch from its folder and return its log's text.

    The run fails on a non-zero exit, on a line that FAILED matches, or when the file that needs
    names (relative to the folder) was not written.
    """
    folder, deck = Path(folder), Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = FAILED.search(text)
    missing = needs is not None and not (folder / needs).exists()
    if code != 0 or found or missing:
        why = f"exit {code}" + (f", '{found.group(0)}' in the log" if found else "") + (f", no {needs}" if missing else "")
        raise SimulationError(f"ngspice failed on {deck} ({why}); see {log}")
    return text


def inline(path, root):
    """A deck's lines with its $ROOT includes pasted in and $ROOT and $PDK_ROOT spelled out, so
    that a deck written into a run folder (and d_cosim's arguments in it) finds every file."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".include $root/"):
            lines += inline(Path(root) / line.split("/", 1)[1], root)
        else:
            lines.append(line.replace("$PDK_ROOT", str(PDK.parent)).replace("$ROOT", str(root)))
    return lines
