"""Loop decks that a command bench writes into its own run folder and runs with the trim engine."""
import shutil
import subprocess
from pathlib import Path

from benches.spiceinit import write_spiceinit
from measure.cosim import check_cosim_log

ROOT = Path.cwd()
FIXTURE = "benches/loop_fixture.sp"
ENGINE = "build/trim/trim_engine.vvp"


def write_fixture(folder):
    """The loop fixture and the engine's Icarus build, copied into a run folder.

    ngspice lower-cases the d_cosim line, so the engine is named by a plain
    relative path in the folder rather than through $ROOT.
    """
    text = (ROOT / FIXTURE).read_text()
    named = f"$ROOT/{ENGINE}"
    if text.count(named) != 1:
        raise RuntimeError(f"{FIXTURE}: expected the engine named once as {named}")
    engine = ROOT / ENGINE
    if not engine.is_file():
        raise RuntimeError(f"{ENGINE} is missing; run make trim-rtl")
    shutil.copyfile(engine, folder / Path(ENGINE).name)
    text = text.replace(named, Path(ENGINE).name).replace("$ROOT", str(ROOT))
    (folder / Path(FIXTURE).name).write_text(text)


def local_fixture(text, root_mark="$ROOT"):
    """Deck text whose fixture include points at the folder's own copy."""
    include = f".include {root_mark}/{FIXTURE}"
    if text.count(include) != 1:
        raise RuntimeError(f"expected one line '{include}' in the deck")
    return text.replace(include, f".include {Path(FIXTURE).name}")


def run_deck(folder, deck, text):
    """Writes a loop deck into its folder, runs it and checks that the engine loaded; returns the log."""
    write_spiceinit(folder)
    write_fixture(folder)
    (folder / deck).write_text(text)
    name = deck.removesuffix(".sp")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} with exit code {result.returncode}, see {folder.name}/{name}.log")
    check_cosim_log(output, f"{folder.name}/{name}.log")
    return output
