"""Model bench: the trim search at 27 C, a -6 dBFS sine with and without clock jitter, then 0.85 FS DC and a 0.9 FS sine."""
import argparse
import collections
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
FULL_SCALE = 0.5      # V differential
AMPLITUDE = 0.25      # V differential, -6 dBFS
JITTER = 100e-12

Resets = collections.namedtuple("Resets", "from_enable in_record")

# LARGEST INPUT
# The DC record is long enough to hold many of the longest runs of equal
# bits that a limit cycle near full scale makes. Overload resets are counted
# from enable, which takes in the long first run of an input present at
# enable, and again inside the record alone.
DC_LARGE = 0.85
SINE_LARGE = 0.9
DC_RECORD = 8192
DC_SWEEP = [round(0.80 + 0.01 * step, 2) for step in range(21)]
SINE_SWEEP = [round(0.85 + 0.01 * step, 2) for step in range(16)]


def loop_bench_settings(root=ROOT, deck="loop.sp"):
    """Input common mode and the weighted window (first, settle, weighted clocks) of a transistor loop deck."""
    with open(os.path.join(root, "benches", deck)) as handle:
        text = handle.read()
    common_mode = re.search(r"vin_cm\s*=\s*([0-9.eE+-]+)", text)
    window = {name: re.search(rf"^let {name} = (\d+)$", text, re.MULTILINE) for name in ("first", "settle", "weighted")}
    if not common_mode or not all(window.values()):
        raise ValueError(f"benches/{deck}: input common mode or window not found")
    return float(common_mode.group(1)), {name: int(match.group(1)) for name, match in window.items()}


def log(message):
    print(message, file=sys.stderr, flush=True)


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
    """Bits first .. first + count - 1 of a conversion at the run's corner, as -1/+1, and its overload resets."""
    common_mode, _ = loop_bench_settings()
    binary = build(run_dir, name, False, jitter=jitter, noise=noise, seed=seed, substeps=substeps)
    bits_path = os.path.abspath(os.path.join(run_dir, f"{name}_bits.txt"))
    output = simulate(binary, run_dir, [
        "mode=convert", f"cm={common_mode}", f"code={code}", f"first={first}", f"count={count}",
        f"bits={bits_path}"] + source)
    if printed(output, "bits") != count:
        raise RuntimeError(f"{name}: the testbench wrote the wrong number of bits")
    return read_bits(bits_path, count), Resets(printed(output, "overload"), printed(output, "overload_in_record"))


def sine_sndr(run_dir, code, jitter=0.0, noise=True, seed=1, substeps=16, cycles=CYCLES, name="model_sine",
              amplitude=AMPLITUDE):
    """In-band SNDR (dB) of a sine (-6 dBFS unless asked), and the overload resets."""
    source = ["source=sine", f"amplitude={amplitude!r}", f"cycles={cycles}"]
    bits, resets = convert(run_dir, name, code, source, SETTLE, RECORD, jitter, noise, seed, substeps)
    return in_band_sndr(bits, cycles, RECORD // (2 * OSR)), resets


def dc_weighted_mean(run_dir, fraction, code, noise=False, seed=1, substeps=16):
    """Triangle-weighted bitstream mean (full-scale units) at a DC input of fraction x full scale.

    The window is the transistor loop bench's, and the code is written back
    through code_in and load as there. The model runs without noise unless
    asked, because the transistor transient has none.
    """
    _, window = loop_bench_settings()
    source = ["source=dc", f"vin={fraction * FULL_SCALE!r}"]
    bits, _ = convert(run_dir, "model_dc", code, source, window["first"] + window["settle"],
                      window["weighted"], noise=noise, seed=seed, substeps=substeps)
    return weighted_mean(bits)


def dc_long(run_dir, fraction, code, noise=True, seed=1, substeps=16, name="model_dc_long"):
    """Weighted mean (full-scale units) over the long DC record, and the overload resets."""
    source = ["source=dc", f"vin={fraction * FULL_SCALE!r}"]
    bits, resets = convert(run_dir, name, code, source, SETTLE, DC_RECORD, noise=noise, seed=seed,
                           substeps=substeps)
    return weighted_mean(bits), resets


def largest_passing(levels, passes):
    """The highest of the rising levels up to the first that fails, or None when the first fails.

    passes is called on each level in turn and the sweep stops at its first
    failure, so a level above a failure never counts.
    """
    if not levels or any(high <= low for low, high in zip(levels, levels[1:])):
        raise ValueError("the sweep needs rising levels")
    largest = None
    for level in levels:
        if not passes(level):
            break
        largest = level
    return largest


def sweep_levels(levels, run):
    """Resets of each rising level, up to the first with a reset inside its record."""
    found = {}
    for level in levels:
        found[level] = run(level)
        if found[level].in_record:
            break
    return found


def largest_inputs(levels, found):
    """Largest level with no reset from enable on, and with none inside the record."""
    return (largest_passing(levels, lambda level: not found[level].from_enable),
            largest_passing(levels, lambda level: not found[level].in_record))


def sweep(run_dir, code, noise, seed, substeps):
    """Largest DC and sine inputs with no overload reset, each by a rising sweep."""
    def dc_run(level):
        _, resets = dc_long(run_dir, level, code, noise, seed, substeps, name="sweep_dc")
        log(f"DC {level:.2f} FS: {resets.from_enable} overload resets from enable, {resets.in_record} in the record")
        return resets

    def sine_run(level):
        sndr, resets = sine_sndr(run_dir, code, 0.0, noise, seed, substeps, name="sweep_sine",
                                 amplitude=level * FULL_SCALE)
        log(f"sine {level:.2f} FS: {resets.from_enable} overload resets from enable, {resets.in_record} in the "
            f"record, SNDR {sndr:.2f} dB")
        return resets

    return (largest_inputs(DC_SWEEP, sweep_levels(DC_SWEEP, dc_run)),
            largest_inputs(SINE_SWEEP, sweep_levels(SINE_SWEEP, sine_run)))


def level_text(level):
    return "none" if level is None else f"{level:.2f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder with model_params.txt (default $SIGNOFF_DIR)")
    # At 16 sub-steps a clock the SNDR of three tones lies within 0.02 dB of
    # 32 and 64, and 8 moves it by 0.4 dB.
    parser.add_argument("--substeps", type=int, default=16)
    parser.add_argument("--no-noise", action="store_true", help="turn the noise sources off")
    parser.add_argument("--largest", action="store_true",
                        help="sweep for the largest DC and sine inputs with no overload reset instead")
    args = parser.parse_args()
    if not args.run_dir:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    noise = not args.no_noise
    run_dir = args.run_dir

    try:
        prepare(run_dir)
        start = cpu_seconds()
        code = trim(run_dir, seed, noise, args.substeps)
        if args.largest:
            largest_dc, largest_sine = sweep(run_dir, code, noise, seed, args.substeps)
            print(f"code = {code}")
            print(f"largest_dc_fs = {level_text(largest_dc[0])}")
            print(f"largest_dc_settled_fs = {level_text(largest_dc[1])}")
            print(f"largest_sine_fs = {level_text(largest_sine[0])}")
            print(f"largest_sine_settled_fs = {level_text(largest_sine[1])}")
            print(f"sweep run in {os.path.abspath(run_dir)}, {cpu_seconds() - start:.1f} CPU seconds")
            return 0
        cpu = {"trim": cpu_seconds() - start}
        sndr, resets = sine_sndr(run_dir, code, 0.0, noise, seed, args.substeps)
        cpu["sine"] = cpu_seconds() - start - sum(cpu.values())
        sndr_jitter, resets_jitter = sine_sndr(run_dir, code, JITTER, noise, seed, args.substeps,
                                                  name="model_sine_jitter")
        cpu["sine with jitter"] = cpu_seconds() - start - sum(cpu.values())
        dc_mean, dc_resets = dc_long(run_dir, DC_LARGE, code, noise, seed, args.substeps)
        cpu[f"{DC_LARGE} FS DC"] = cpu_seconds() - start - sum(cpu.values())
        large_sndr, large_resets = sine_sndr(run_dir, code, 0.0, noise, seed, args.substeps,
                                                name="model_sine_large", amplitude=SINE_LARGE * FULL_SCALE)
        cpu[f"{SINE_LARGE} FS sine"] = cpu_seconds() - start - sum(cpu.values())
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"sndr_jitter_db = {sndr_jitter:.2f}")
    print(f"overload resets from enable: {resets.from_enable} without jitter, {resets_jitter.from_enable} with")
    print(f"dc_large_resets = {dc_resets.from_enable}")
    print(f"dc_large_settled_resets = {dc_resets.in_record}")
    print(f"dc_large_mean_fs = {dc_mean:.5f}")
    print(f"dc_large_error_pct = {100 * (dc_mean - DC_LARGE):.3f}")
    print(f"sine_large_resets = {large_resets.from_enable}")
    print(f"sine_large_settled_resets = {large_resets.in_record}")
    print(f"sine_large_sndr_db = {large_sndr:.2f}")
    print("CPU seconds: " + ", ".join(f"{name} {value:.1f}" for name, value in cpu.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
