"""DC accuracy bench: offset and gain error of the transistor loop at -0.5, 0 and +0.5 of full scale, converting code."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from benches import agreement, loop_post, loop_run, model_blocks, model_run  # noqa: E402
from measure import bitstream, dc  # noqa: E402

DECK = "dc_accuracy.sp"
INPUTS = {"m0p5": -0.5, "zero": 0.0, "p0p5": 0.5}     # full-scale units, by figure label


def log(message):
    print(message, file=sys.stderr, flush=True)


def input_deck(code, level):
    """The deck with the code and a DC input of level x full scale, for a command bench's run folder."""
    text = agreement.loop_deck(code, DECK)
    line = re.compile(r"^\.param vin_dc=\S+", re.MULTILINE)
    if len(line.findall(text)) != 1:
        raise RuntimeError(f"benches/{DECK}: expected one line starting '.param vin_dc='")
    return line.sub(f".param vin_dc={level * model_run.FULL_SCALE!r}", text)


def run_input(work, code, label, level):
    folder = work / f"dc_{label}"
    folder.mkdir(exist_ok=True)
    loop_run.run_deck(folder, DECK, input_deck(code, level))
    log(f"{label}: loop run done")
    return folder


def overload_resets(folder, vdd, clocks):
    """Rising edges of ovf, read once a clock from the first clock on."""
    time, ovf = bitstream.read_wrdata(str(folder / "overload.txt"), 1)
    period = loop_post.PERIOD
    flags = bitstream.sample_bits(time, ovf, period, period, clocks, vdd / 2)
    return int(np.sum(np.diff(flags, prepend=0) == 1))


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    common_mode, window = model_run.loop_bench_settings(deck=DECK)
    if common_mode != model_run.loop_bench_settings()[0]:
        raise RuntimeError(f"benches/{DECK}: input common mode differs from the loop bench, where the model trims")
    clocks = window["first"] + window["settle"] + window["weighted"]

    model_blocks.measure_blocks()
    model_run.prepare(str(work))
    code = model_run.trim(str(work), seed)
    log(f"model's code: {code}")

    # three loop runs, one a core
    with ThreadPoolExecutor(max_workers=len(INPUTS)) as pool:
        runs = {label: pool.submit(run_input, work, code, label, level) for label, level in INPUTS.items()}
        folders = {label: run.result() for label, run in runs.items()}

    weighted, plain, longest, shortest, resets = {}, {}, {}, {}, {}
    for label, folder in folders.items():
        bits = loop_post.window_bits(str(folder), vdd, window)
        weighted[label] = loop_post.loop_mean(str(folder), vdd, window)
        plain[label] = bitstream.plain_mean(bits)
        longest[label] = bitstream.longest_run(bits)
        shortest[label] = bitstream.shortest_run(bits)
        resets[label] = overload_resets(folder, vdd, clocks)

    print(f"code = {code}")
    print(f"settle_clocks = {window['settle']}")
    print(f"weighted_clocks = {window['weighted']}")
    for label, level in INPUTS.items():
        print(f"weighted_mean_{label}_fs = {weighted[label]:.5f}")
        print(f"plain_mean_{label}_fs = {plain[label]:.5f}")
        print(f"weighted_error_{label}_pct = {100 * (weighted[label] - level):.3f}")
        print(f"plain_error_{label}_pct = {100 * (plain[label] - level):.3f}")
        print(f"window_difference_{label}_pct = {100 * (weighted[label] - plain[label]):.3f}")
        print(f"longest_run_{label} = {longest[label]}")
        print(f"shortest_run_{label} = {shortest[label]}")
        print(f"overload_resets_{label} = {resets[label]}")

    by_level = {name: {INPUTS[label]: mean for label, mean in means.items()}
                for name, means in (("weighted", weighted), ("plain", plain))}
    for name, means in by_level.items():
        print(f"offset_{name}_pct = {100 * dc.offset(means):.3f}")
        print(f"offset_{name}_mv = {1e3 * model_run.FULL_SCALE * dc.offset(means):.3f}")
        print(f"gain_error_{name}_pct = {100 * dc.gain_error(means, INPUTS['m0p5'], INPUTS['p0p5']):.3f}")
    print(f"longest_run = {max(longest.values())}")
    print(f"shortest_run = {min(shortest.values())}")
    print(f"overload_resets = {sum(resets.values())}")

    if sum(resets.values()):
        raise RuntimeError(f"overload resets at a DC input of at most 0.5 FS: {resets}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        log(f"dc accuracy bench failed: {failure}")
        sys.exit(1)
