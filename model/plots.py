"""Datasheet plots: the loop study, a trim search on transistors and the model's spectrum."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop_study as study  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import bitstream  # noqa: E402

OUT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "plots")


def loop_study_plot():
    coef = study.int2_scaled((study.K1, study.K2, study.KC, study.Z), study.INT2_SCALE)
    poly = study.loop_polynomial(*coef, study.DELAY)
    gain = study.simulate(study.sine_rows(0.5, 8192, 512), *coef, clip=study.clip_fs(), settle=512)["gain"].mean()
    freqs = np.logspace(-5, np.log10(0.5), 400)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)

    # NTF AGAINST QUANTIZER GAIN
    for relative in (0.25, 0.5, 1, 2):
        response = np.abs(study.ntf_response(poly, relative * gain, freqs))
        left.semilogx(freqs / study.TS, 20 * np.log10(response), label=f"gain x {relative}")
    left.axvline(100e3, color="grey", linestyle=":")
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("|NTF| (dB)")
    left.legend(fontsize=8)
    left.grid(True, which="both", alpha=0.3)

    # SQNR AGAINST INPUT LEVEL
    levels = np.arange(-40, 0.1, 4)
    rows = np.vstack([study.sine_rows(10 ** (level / 20), 8192, 512, (5,)) for level in levels])
    scales = (0.95, 1.0, 1.05)
    result = study.batch(coef, rows, scales, study.clip_fs(), settle=512)
    for index, scale in enumerate(scales):
        sqnr = [bitstream.in_band_sndr(bits[512:], 5, 8192 // (2 * study.OSR)) for bits in result["bits"][0, index]]
        right.plot(levels, sqnr, marker=".", label=f"RC x {scale}")
    right.set_xlabel("input (dBFS)")
    right.set_ylabel("SQNR (dB)")
    right.legend(fontsize=8)
    right.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "loop_study.png"))


def trim_plot(run_dir):
    """Integrator outputs through the ten trials (two passes) of a trim bench run."""
    time, first, second, _, _, _, threshold, _ = bitstream.read_wrdata(
        os.path.join(run_dir, "search_waves.txt"), 7)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4), dpi=90, sharex=True)
    top.plot(time * 1e6, first, linewidth=0.8)
    top.set_ylabel("integrator 1 (V)")
    top.grid(True, alpha=0.3)
    bottom.plot(time * 1e6, second * 1e3, linewidth=0.8, label="integrator 2")
    bottom.fill_between(time * 1e6, -50, 50, where=threshold > threshold.max() / 2, color="orange", alpha=0.2,
                        label="trim_th on")
    bottom.set_ylim(-50, 50)
    bottom.set_ylabel("integrator 2 (mV)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8, loc="upper right")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "trim_search.png"))


def spectrum_plot(run_dir, label):
    """Output spectrum of the model bench's -6 dBFS records, with and without jitter."""
    sys.path.insert(0, os.path.join(os.path.dirname(OUT), "..", "benches"))
    import model_run
    figure, axis = plt.subplots(figsize=(8, 3.4), dpi=90)
    for name, caption in (("model_sine_jitter", "100 ps rms jitter"), ("model_sine", "no jitter")):
        bits = np.array(model_run.read_bits(os.path.join(run_dir, f"{name}_bits.txt"), model_run.RECORD))
        window = np.hanning(bits.size)
        power = np.abs(np.fft.rfft(bits * window)) ** 2
        # full-scale sine at 0 dB, so the -6 dBFS tone reads -6 dB
        reference = (bits.size * window.mean() / 2) ** 2
        frequency = np.arange(power.size) / (bits.size * study.TS)
        sndr = bitstream.in_band_sndr(bits, model_run.CYCLES, model_run.RECORD // (2 * study.OSR))
        axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / reference), linewidth=0.6,
                      label=f"{caption}, SNDR {sndr:.1f} dB")
    axis.axvline(100e3, color="grey", linestyle=":")
    axis.set_xlim(frequency[1], frequency[-1])
    axis.set_ylim(-160, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (Hann, 65536 points)")
    axis.set_title(label, fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "model_spectrum.png"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim-run", help="run folder of a trim bench run (search_waves.txt)")
    parser.add_argument("--model-run", help="run folder of a model bench run (its bit records)")
    args = parser.parse_args()
    loop_study_plot()
    if args.trim_run:
        trim_plot(args.trim_run)
    if args.model_run:
        spectrum_plot(args.model_run, f"model, {os.path.basename(os.path.normpath(args.model_run))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
