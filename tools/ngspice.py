"""ngspice set-up shared by the command benches: one thread and the kit's compiled device models."""
import os
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]


def spiceinit(digits=10):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", f"set numdgt={digits}"]
    lines += [f"osdi {PDK}/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder, digits=10):
    (Path(folder) / ".spiceinit").write_text(spiceinit(digits))
