"""Agreement bench: the model and the transistor loop at 0.5 of full scale, same corner, same code."""
import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from benches import loop_post, loop_run, model_blocks, model_run  # noqa: E402

FRACTION = loop_post.INPUT_FS


def log(message):
    print(message, file=sys.stderr, flush=True)


def loop_deck(code, deck="loop.sp"):
    """A loop deck of benches/ with the code written through code_in, in a command bench's run folder."""
    text = loop_run.local_fixture((ROOT / "benches" / deck).read_text())
    lines = text.replace("$ROOT", str(ROOT)).splitlines()
    if sum(line.startswith(".param code_b") for line in lines) != 1:
        raise RuntimeError(f"benches/{deck}: expected one .param line of the code bits")
    bits = " ".join(f"code_b{index}={code >> index & 1}" for index in range(4, -1, -1))
    body = [f".param {bits}" if line.startswith(".param code_b") else line for line in lines[1:]]
    header = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join(header + body) + "\n"


def run_loop(work, code, deck="loop.sp"):
    """Runs a loop deck with the code in its own folder of the run and returns the folder."""
    folder = work / deck.removesuffix(".sp")
    folder.mkdir(exist_ok=True)
    loop_run.run_deck(folder, deck, loop_deck(code, deck))
    return folder


def transistor_mean(work, code, vdd):
    return loop_post.loop_mean(str(run_loop(work, code)), vdd)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    model_blocks.measure_blocks()
    model_run.prepare(str(work))
    code = model_run.trim(str(work), seed)
    log(f"model's code: {code}")
    model_mean = model_run.dc_weighted_mean(str(work), FRACTION, code)
    log(f"model: weighted mean {model_mean:.5f} of full scale")
    transistors = transistor_mean(work, code, vdd)
    log(f"transistors: weighted mean {transistors:.5f} of full scale")

    print(f"code = {code}")
    print(f"model_mean_fs = {model_mean:.5f}")
    print(f"transistor_mean_fs = {transistors:.5f}")
    print(f"transistor_error_pct = {100 * (transistors - FRACTION):.3f}")
    print(f"error_pct = {100 * (model_mean - transistors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        log(f"agreement bench failed: {failure}")
        sys.exit(1)
