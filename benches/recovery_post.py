"""Overload resets and recovery of the loop after a 1.2 FS input step."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from measure.cosim import check_run_log  # noqa: E402
from measure import bitstream  # noqa: E402
from measure.trim import engine_parameters  # noqa: E402

PERIOD = 39.0625e-9
SETTLED_WINDOW = 32
MARGIN_CLOCKS = 24             # integrator 1's peak, the resets, the clocks to settle


def deck_timing(text):
    match = re.search(r"^\.param .*\bstep_start=(\d+) step_clocks=(\d+) after_clocks=(\d+)", text, re.MULTILINE)
    if not match:
        raise ValueError("benches/recovery.sp: no step_start, step_clocks and after_clocks")
    return [int(value) for value in match.groups()]


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    check_run_log(run_dir)
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join("benches", "recovery.sp")) as handle:
        start, held, after = deck_timing(handle.read())
    with open(os.path.join("rtl", "trim_engine.sv")) as handle:
        limit = engine_parameters(handle.read(), ["RUN_LIMIT"])["RUN_LIMIT"]
    if held < limit + MARGIN_CLOCKS:
        raise SystemExit(f"the step is held {held} clocks, under the run limit {limit} plus {MARGIN_CLOCKS}")

    clocks = start + held + after
    step_end = start + held
    time, dout, ovf, out1p, out1n = bitstream.read_wrdata(os.path.join(run_dir, "recovery_bits.txt"), 4)
    # bit k is read half a period after rising edge k, where the register takes it
    first = 0.5 * PERIOD + PERIOD / 2
    bits = bitstream.sample_bits(time, dout, PERIOD, first, clocks, vdd / 2)
    flags = bitstream.sample_bits(time, ovf, PERIOD, first, clocks, vdd / 2)
    resets = int(np.sum(np.diff(flags) == 1))
    settled = bitstream.settled_from(bits, step_end, 0.5, 0.1, SETTLED_WINDOW)
    if settled is None:
        raise SystemExit("the loop did not settle after the step")
    print(f"run_limit = {limit}")
    print(f"step_clocks = {held}")
    print(f"overload_resets = {resets}")
    print(f"recovery_clocks = {settled - step_end}")
    print(f"peak_out1_v = {np.max(np.abs(out1p - out1n)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
