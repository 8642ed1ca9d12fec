"""Triangle-weighted bitstream mean of the loop bench, against the DC input."""
import os
import sys

sys.path.insert(0, os.getcwd())

from benches.model_run import loop_bench_settings
from measure.cosim import check_run_log
from measure import bitstream

PERIOD = 39.0625e-9
INPUT_FS = 0.5                # 0.25 V differential against 0.5 V full scale


def window_bits(run_dir, vdd, window=None):
    """Bits (0/1) in the weighted window of a loop deck's loop_bits.txt; the loop bench's window unless given."""
    if window is None:
        _, window = loop_bench_settings()
    time, dout, clk = bitstream.read_wrdata(os.path.join(run_dir, "loop_bits.txt"), 2)
    # read each bit half a period after its rising edge, where the shift register takes it
    # clock rising edges fall on (k + 0.5) periods
    start = (window["first"] + window["settle"] + 1) * PERIOD
    return bitstream.sample_bits(time, dout, PERIOD, start, window["weighted"], vdd / 2)


def loop_mean(run_dir, vdd, window=None):
    """Weighted mean in full-scale units of the bits that a loop deck wrote; the loop bench's window unless given."""
    return bitstream.weighted_mean(window_bits(run_dir, vdd, window))


def main():
    check_run_log(os.environ["SIGNOFF_DIR"])
    mean = loop_mean(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    print(f"mean_fs = {mean:.5f}")
    print(f"mean_error_pct = {100 * (mean - INPUT_FS):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
