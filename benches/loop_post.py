"""Triangle-weighted bitstream mean of the loop bench, against the DC input."""
import os
import sys

sys.path.insert(0, os.getcwd())

from benches.model_run import loop_bench_settings
from measure.cosim import check_run_log
from measure import bitstream

PERIOD = 39.0625e-9
INPUT_FS = 0.5                # 0.25 V differential against 0.5 V full scale


def loop_mean(run_dir, vdd):
    """Weighted mean in full-scale units of the bits that the loop deck wrote."""
    _, window = loop_bench_settings()
    time, dout, clk = bitstream.read_wrdata(os.path.join(run_dir, "loop_bits.txt"), 2)
    # read each bit half a period after its rising edge, where the shift register takes it
    # clock rising edges fall on (k + 0.5) periods
    start = (window["first"] + window["settle"] + 1) * PERIOD
    bits = bitstream.sample_bits(time, dout, PERIOD, start, window["weighted"], vdd / 2)
    return bitstream.weighted_mean(bits)


def main():
    check_run_log(os.environ["SIGNOFF_DIR"])
    mean = loop_mean(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    print(f"mean_fs = {mean:.5f}")
    print(f"mean_error_pct = {100 * (mean - INPUT_FS):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
