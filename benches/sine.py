"""Sine bench: a -6 dBFS coherent sine through the transistor loop and through the model, same record, code and corner."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from benches import agreement, loop_post, model_blocks, model_run  # noqa: E402
from measure import bitstream  # noqa: E402

DECK = ROOT / "benches" / "sine.sp"
OSR = 128


def log(message):
    print(message, file=sys.stderr, flush=True)


def deck_settings(text):
    """Record, window and source of the sine deck, as the deck itself gives them."""
    found = {}
    for name in ("first", "settle", "record"):
        match = re.search(rf"^let {name} = (\d+)$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"benches/sine.sp: no 'let {name}' line")
        found[name] = int(match.group(1))
    params = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", next(
        line for line in text.splitlines() if line.startswith(".param vin_cm"))))
    for name in ("vin_cm", "amplitude", "cycles", "record"):
        if name not in params:
            raise ValueError(f"benches/sine.sp: .param {name} is missing")
    if int(params["record"]) != found["record"]:
        raise ValueError("benches/sine.sp: the source's record and the saved record differ")
    found.update(common_mode=float(params["vin_cm"]), amplitude=float(params["amplitude"]),
                 cycles=int(params["cycles"]))
    return found


def transistor_record(work, code, settings, vdd):
    """Bits of the record, the integrators' largest differential swings and the overload resets, on transistors."""
    folder = agreement.run_loop(work, code, DECK.name)
    time, dout, ovf, o1p, o1n, o2p, o2n = bitstream.read_wrdata(str(folder / "sine_bits.txt"), 6)
    period = loop_post.PERIOD
    # rising edges fall on (k + 0.5) periods, and the register takes bit k half a period later
    first = (settings["first"] + settings["settle"] + 1) * period
    bits = bitstream.sample_bits(time, dout, period, first, settings["record"], vdd / 2)
    flags = bitstream.sample_bits(time, ovf, period, period, int(time[-1] / period) - 1, vdd / 2)
    resets = int(np.sum(np.diff(flags) == 1))
    inside = time >= first - period
    swings = (float(np.abs(o1p - o1n)[inside].max()), float(np.abs(o2p - o2n)[inside].max()))
    return 2 * bits - 1, swings, resets


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    text = DECK.read_text()
    settings = deck_settings(text)
    band = settings["record"] // (2 * OSR)

    model_blocks.measure_blocks()
    model_run.prepare(str(work))
    code = model_run.trim(str(work), seed)
    log(f"model's code: {code}")

    # the transistor transient has no noise, so neither has the model here
    source = ["source=sine", f"amplitude={settings['amplitude']!r}", f"cycles={settings['cycles']}"]
    model_bits, overloads = model_run.convert(str(work), "model_sine_record", code, source,
                                              settings["first"] + settings["settle"], settings["record"],
                                              noise=False)
    transistor_bits, swings, resets = transistor_record(work, code, settings, vdd)

    short = dict(signal_halfwidth=1, first_noise_bin=2)
    model_sndr = bitstream.in_band_sndr(model_bits, settings["cycles"], band, **short)
    transistor_sndr = bitstream.in_band_sndr(transistor_bits, settings["cycles"], band, **short)
    differing = int(np.sum(np.asarray(model_bits) != np.asarray(transistor_bits)))

    print(f"code = {code}")
    print(f"record_clocks = {settings['record']}")
    print(f"model_sndr_db = {model_sndr:.2f}")
    print(f"transistor_sndr_db = {transistor_sndr:.2f}")
    print(f"difference_db = {model_sndr - transistor_sndr:.2f}")
    print(f"differing_bits = {differing}")
    print(f"model_overload_resets = {overloads.from_enable}")
    print(f"transistor_overload_resets = {resets}")
    print(f"int1_swing_v = {swings[0]:.3f}")
    print(f"int2_swing_v = {swings[1]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        log(f"sine bench failed: {failure}")
        sys.exit(1)
