"""Model bench: the trim search at 27 C, then a -6 dBFS sine with and without clock jitter."""
import argparse
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.bitstream import in_band_sndr, weighted_mean  # noqa: E402
from model import params  # noqa: E402

SOURCES = ["rtl/ctdsm_model.sv", "rtl/trim_engine.sv", "tb/ctdsm_model_tb.sv"]
TOP = "ctdsm_model_tb"
OSR = 128

# SINE RECORD
# 67 cycles in 65536 clocks is 26.2 kHz, prime so that every clock sees its
# own phase, and low enough that the third harmonic stays in the band.
RECORD = 65536
SETTLE = 1024
CYCLES = 67
AMPLITUDE = 0.25      # V differential, -6 dBFS
JITTER = 100e-12


def loop_bench_settings(root=ROOT):
    """Input common mode and the weighted window (first, settle, weighted clocks) of the transistor loop bench."""
    with open(os.path.join(root, "benches", "loop.sp")) as handle:
        text = handle.read()
    common_mode = re.search(r"vin_cm\s*=\s*([0-9.eE+-]+)", text)
    window = {name: re.search(rf"^let {name} = (\d+)$", text, re.MULTILINE) for name in ("first", "settle", "weighted")}
    if not common_mode or not all(window.values()):
        raise ValueError("benches/loop.sp: input common mode or window not found")
    return float(common_mode.group(1)), {name: int(match.group(1)) for name, match in window.items()}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build(run_dir, name, at_trim, jitter=0.0, noise=True, seed=1, substeps=16):
    """Compiles the testbench with the run's parameter overrides into run_dir/name.vvp."""
    binary = os.path.abspath(os.path.join(run_dir, f"{name}.vvp"))
    settings = {"AT_TRIM": int(at_trim), "JITTER": repr(float(jitter)), "NOISE_ON": int(noise),
                "SEED": seed, "SUBSTEPS": substeps}
    command = ["iverilog", "-g2012", "-o", binary, "-I", run_dir]
    for key, value in settings.items():
        command += ["-P", f"{TOP}.{key}={value}"]
    command += [os.path.join(ROOT, source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def simulate(binary, run_dir, plusargs):
    result = subprocess.run(["vvp", "-n", binary] + [f"+{arg}" for arg in plusargs],
                            cwd=run_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", output, re.MULTILINE):
        raise RuntimeError(f"vvp {os.path.basename(binary)} failed:\n{output}")
    return output


def printed(output, name):
    match = re.search(rf"^{name} = (-?\d+)$", output, re.MULTILINE)
    if not match:
        raise RuntimeError(f"the testbench printed no {name}:\n{output}")
    return int(match.group(1))


def read_bits(path, count):
    with open(path) as handle:
        lines = handle.read().split()
    if len(lines) != count or set(lines) - {"0", "1"}:
        raise ValueError(f"{path}: expected {count} bits of 0 or 1, found {len(lines)} lines")
    return [2 * int(bit) - 1 for bit in lines]


def prepare(run_dir):
    """Reads the run's model_params.txt and writes the testbench's overrides beside it."""
    values = params.read_params(os.path.join(run_dir, "model_params.txt"))
    params.write_include(values, os.path.join(run_dir, "model_params.svh"))
    return values


def trim(run_dir, seed=1, noise=True, substeps=16):
    """Code found by the engine's search with the model at 27 C."""
    common_mode, _ = loop_bench_settings()
    binary = build(run_dir, "model_trim", True, noise=noise, seed=seed, substeps=substeps)
    return printed(simulate(binary, run_dir, ["mode=trim", f"cm={common_mode}"]), "code")


def convert(run_dir, name, code, source, first, count, jitter=0.0, noise=True, seed=1, substeps=16):
    """Bits first .. first + count - 1 of a conversion at the run's corner, as -1/+1."""
    common_mode, _ = loop_bench_settings()
    binary = build(run_dir, name, False, jitter=jitter, noise=noise, seed=seed, substeps=substeps)
    bits_path = os.path.abspath(os.path.join(run_dir, f"{name}_bits.txt"))
    output = simulate(binary, run_dir, [
        "mode=convert", f"cm={common_mode}", f"code={code}", f"first={first}", f"count={count}",
        f"bits={bits_path}"] + source)
    if printed(output, "bits") != count:
        raise RuntimeError(f"{name}: the testbench wrote the wrong number of bits")
    return read_bits(bits_path, count), printed(output, "overload")


def sine_sndr(run_dir, code, jitter=0.0, noise=True, seed=1, substeps=16, cycles=CYCLES, name="model_sine"):
    """In-band SNDR (dB) of the -6 dBFS sine, and the overload resets in the record."""
    source = ["source=sine", f"amplitude={AMPLITUDE}", f"cycles={cycles}"]
    bits, overloads = convert(run_dir, name, code, source, SETTLE, RECORD, jitter, noise, seed, substeps)
    return in_band_sndr(bits, cycles, RECORD // (2 * OSR)), overloads


def dc_weighted_mean(run_dir, fraction, code, noise=False, seed=1, substeps=16):
    """Triangle-weighted bitstream mean (full-scale units) at a DC input of fraction x full scale.

    The window is the transistor loop bench's, and the code is written back
    through code_in and load as there. The model runs without noise unless
    asked, because the transistor transient has none.
    """
    _, window = loop_bench_settings()
    full_scale = 0.5
    source = ["source=dc", f"vin={fraction * full_scale!r}"]
    bits, _ = convert(run_dir, "model_dc", code, source, window["first"] + window["settle"],
                      window["weighted"], noise=noise, seed=seed, substeps=substeps)
    return weighted_mean(bits)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder with model_params.txt (default $SIGNOFF_DIR)")
    # At 16 sub-steps a clock the SNDR of three tones lies within 0.02 dB of
    # 32 and 64, and 8 moves it by 0.4 dB.
    parser.add_argument("--substeps", type=int, default=16)
    parser.add_argument("--no-noise", action="store_true", help="turn the noise sources off")
    args = parser.parse_args()
    if not args.run_dir:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    noise = not args.no_noise

    try:
        prepare(args.run_dir)
        start = cpu_seconds()
        code = trim(args.run_dir, seed, noise, args.substeps)
        trim_cpu = cpu_seconds() - start
        sndr, overloads = sine_sndr(args.run_dir, code, 0.0, noise, seed, args.substeps)
        sine_cpu = cpu_seconds() - start - trim_cpu
        sndr_jitter, overloads_jitter = sine_sndr(args.run_dir, code, JITTER, noise, seed, args.substeps,
                                                  name="model_sine_jitter")
        jitter_cpu = cpu_seconds() - start - trim_cpu - sine_cpu
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"sndr_jitter_db = {sndr_jitter:.2f}")
    print(f"overload resets in the records: {overloads} without jitter, {overloads_jitter} with")
    print(f"CPU seconds: trim {trim_cpu:.1f}, sine {sine_cpu:.1f}, sine with jitter {jitter_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
