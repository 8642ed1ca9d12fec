"""Model bench: block runs at the corner, the model's own trim at 27 C, a -6 dBFS sine with and without jitter, and the largest inputs."""
import math
import os
import sys

sys.path.insert(0, os.getcwd())

from benches import model_blocks, model_run  # noqa: E402


def main():
    try:
        figures = model_blocks.measure_blocks()
    except Exception as failure:
        print(f"block runs failed: {failure}", file=sys.stderr)
        return 1

    # block figures in the datasheet's units
    print(f"ota1_gain_db = {20 * math.log10(figures['OTA1_GAIN']):.2f}")
    print(f"ota2_gain_db = {20 * math.log10(figures['OTA2_GAIN']):.2f}")
    print(f"ota1_unity_mhz = {figures['OTA1_UNITY'] / 1e6:.2f}")
    print(f"ota2_unity_mhz = {figures['OTA2_UNITY'] / 1e6:.2f}")
    print(f"ota1_range_v = {figures['OTA1_RANGE']:.3f}")
    print(f"ota2_range_v = {figures['OTA2_RANGE']:.3f}")
    print(f"comparator_delay_ns = {figures['COMPARATOR_DELAY'] * 1e9:.3f}")
    print(f"noise1_white_nv = {math.sqrt(figures['NOISE1_WHITE']) * 1e9:.2f}")
    print(f"noise2_white_nv = {math.sqrt(figures['NOISE2_WHITE']) * 1e9:.2f}")
    sys.stdout.flush()
    return model_run.main()


if __name__ == "__main__":
    sys.exit(main())
