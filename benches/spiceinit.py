import os
from pathlib import Path

OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


def write_spiceinit(folder):
    """The kit's compiled device models and one thread, for an ngspice run started in folder."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi {kit / f'{name}.osdi'}" for name in OSDI] + ["set num_threads=1"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
