"""Weighted mean, overload resets and longest run of the transistor loop at its largest DC input."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from measure.cosim import check_run_log  # noqa: E402
from measure import bitstream  # noqa: E402

PERIOD = 39.0625e-9
FULL_SCALE = 0.5               # V differential


def deck_settings(text):
    found = {}
    for name in ("first", "settle", "weighted"):
        match = re.search(rf"^let {name} = (\d+)$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"benches/large_input.sp: no 'let {name}' line")
        found[name] = int(match.group(1))
    match = re.search(r"^\.param vin_dc=([0-9.eE+-]+)", text, re.MULTILINE)
    if not match:
        raise ValueError("benches/large_input.sp: no .param vin_dc")
    found["input_fs"] = float(match.group(1)) / FULL_SCALE
    return found


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    check_run_log(run_dir)
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join("benches", "large_input.sp")) as handle:
        settings = deck_settings(handle.read())
    time, dout, ovf, o1p, o1n, o2p, o2n = bitstream.read_wrdata(
        os.path.join(run_dir, "large_input_bits.txt"), 6)

    # bit k is read half a period after rising edge k; the window skips reset and settling
    clocks = settings["first"] + settings["settle"] + settings["weighted"]
    bits = bitstream.sample_bits(time, dout, PERIOD, PERIOD, clocks, vdd / 2)
    flags = bitstream.sample_bits(time, ovf, PERIOD, PERIOD, clocks, vdd / 2)
    start = settings["first"] + settings["settle"]
    window = bits[start:]
    inside = time >= (start + 0.5) * PERIOD
    mean = bitstream.weighted_mean(window)
    print(f"input_fs = {settings['input_fs']:.4f}")
    print(f"mean_fs = {mean:.5f}")
    print(f"mean_error_pct = {100 * (mean - settings['input_fs']):.3f}")
    print(f"overload_resets = {int(np.sum(np.diff(flags[settings['first']:]) == 1))}")
    print(f"longest_run = {bitstream.longest_run(window)}")
    print(f"int1_swing_v = {np.abs(o1p - o1n)[inside].max():.3f}")
    print(f"int2_swing_v = {np.abs(o2p - o2n)[inside].max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
