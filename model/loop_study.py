"""Loop study of the second-order CT delta-sigma modulator with the FIR feedback DAC."""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.bitstream import in_band_sndr, settled_from, weighted_mean  # noqa: E402
from measure.trim import engine_parameters  # noqa: E402

TAPS = 8
OSR = 128
TS = 1 / 25.6e6
FS_V = 0.5                 # full scale, differential volts

# DELAYS
# The NRZ tap switches half a period plus latch, register and switch (1.5 ns)
# after the sampling edge. The FIR taps switch half a period plus the delay
# measured in the dac block run at tt, which holds the taps' distributed RC
# lag because tap_resistors draws each tap as segments.
DELAYS_FILE = os.path.join(ROOT, "model", "dac_delays.txt")


def read_delays(text):
    """FIR_DELAY and NRZ_DELAY of model/dac_delays.txt in seconds; a missing, repeated or garbled line raises."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("FIR_DELAY", "NRZ_DELAY") or fields[0] in values:
            raise ValueError(f"line {number} is not a new 'FIR_DELAY|NRZ_DELAY seconds': {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise ValueError(f"line {number}: {fields[1]!r} is not a number") from None
        if not 0 < value < TS:
            raise ValueError(f"line {number}: {fields[0]} must lie within one period, got {value}")
        values[fields[0]] = value
    missing = {"FIR_DELAY", "NRZ_DELAY"} - set(values)
    if missing:
        raise ValueError(f"no {', '.join(sorted(missing))} in the delays")
    return values


with open(DELAYS_FILE) as _handle:
    MEASURED = read_delays(_handle.read())
DELAY = (0.54, round(0.5 + MEASURED["FIR_DELAY"] / TS, 4))
TONES = (5, 7, 11)         # noise is averaged over three test tones

# OUTPUT RANGES
# Differential output at which each OTA saturates, from benches/ota_range.sp
# at tt_1p20V_27C on the schematic (both integrators driven into overload by
# a full-scale step each way, smaller side taken). The other corners gave
# 0.917 to 0.937 V (integrator 1) and 0.909 to 0.917 V (integrator 2).
CLIP_V = (0.923, 0.914)
SWING_V = 0.6              # linear swing allowed at 1.08 V, up to 0.5 FS
RANGE_USE = 0.9            # share of the output range used at the largest inputs

# CHOSEN LOOP
# k1 = Ts/(R1 C1), k2 = Ts/(R2 C2), kc = 1.6 Ts/(Rc C2), z = Rz C2/Ts, as
# found by the search below. INT2_SCALE divides k2 and kc: C2 grows and Rz
# shrinks by it, which leaves every decision of the 1-bit quantizer as it is
# and brings integrator 2 inside its swing.
K1, K2, KC, Z = 0.307, 0.88, 1.044, 0.248
INT2_SCALE = 3.70
R1 = 40e3
C2_BASE = 1.0e-12          # C2 of the searched coefficients, before INT2_SCALE

# TRIM AND VIRTUAL-GROUND LEVELS
# Rth puts the trip point half an LSB above nominal C1. The NRZ switch adds
# about 0.68 kohm to Rc (trim bench on the first cut). With N = 9 the trip
# point sits 2.5% below the ideal ramp (finite OTA gain, switch resistance and
# the kit's R1 C1 at tt), from the trim bench at tt and ss_1p08V_m40C, which
# tripped at 0.3347 V and 0.3343 V with Rth at 142.5 kohm. The VG2 pull-downs
# keep VG2 at the first cut's 0.364 V, with integrator 1's outputs at 0.455 V
# and the NRZ tap's mean at 0.5 V.
REF_V = 0.8
HALF_LSB = 0.5 * 0.6 / 31
NRZ_RON = 680.0
RAMP_SHORTFALL = 0.025
VG2_V = 0.364
INT1_CM_V = 0.455
NRZ_MEAN_V = 0.5

# SEARCH
# With integrator 2 unclipped and the pole check referred to the effective
# gain, k2 and kc act only through their ratio, because the 1-bit quantizer
# takes only the sign of integrator 2. k2 is therefore held at K2_REF (R2 as
# in the first cut) and the scale of integrator 2 is set after the search.
SEED = 20261223
K2_REF = 0.88
BOX = {"k1": (0.12, 0.5), "kc": (0.3, 2.0), "z": (0.1, 1.0)}
RC_TRIMMED = (0.95, 1.0, 1.05)
# trim window plus the held code's drift (-1.1% cold, +2.5% hot)
RC_DRIFTED = (0.95 * 0.989, 1.0, 1.05 * 1.025)
RC_UNTRIMMED = (0.7, 1.3)
# Quantizer gains are referred to the 1-bit quantizer's effective gain at
# -6 dBFS, so that the check does not move with the scale of integrator 2.
# The second check, at twice that gain, covers small inputs.
POLE_GAINS = (0.25, 0.35, 0.5, 0.7, 1.0)
POLE_LIMIT = 0.98
IDLE_GAIN = 2.0
SINE_FS = 0.9
DC_FS = 0.85


def engine():
    with open(os.path.join(ROOT, "rtl", "trim_engine.sv")) as handle:
        return engine_parameters(handle.read(), ["RAMP_CLOCKS", "COMPARE_CLOCKS", "RESET_CLOCKS", "RUN_LIMIT"])


# TIME-DOMAIN LOOP
def simulate(u, k1, k2, kc, z, delay=DELAY, clip=None, ovf_run=0, settle=0, keep=False):
    """Batch of loops, one a row of u, each clocked through its own input.

    Units: input and both integrators in full scale (0.5 V differential), times
    in clock periods. The coefficients are scalars or one value a row. delay
    holds the times from the sampling edge to the NRZ tap's edge and to the
    FIR taps' edge. clip is the pair of output ranges in full scale, or None.
    Integrator 2's output includes the drop across Rz, so its capacitor stops
    where the output reaches the range. ovf_run resets both integrators and
    balances the taps once that many equal bits have been taken.

    Returns bits (+1/-1), the peak |output| of each integrator, the longest
    run of equal bits and the quantizer's effective (least-squares) gain from
    clock settle on, the number of overload resets, and with keep the sampled
    outputs of both integrators.
    """
    u = np.atleast_2d(np.asarray(u, dtype=float))
    rows, n = u.shape
    k1, k2, kc, z = (np.broadcast_to(np.asarray(value, dtype=float), (rows,)).copy() for value in (k1, k2, kc, z))
    limit1, limit2 = (np.inf, np.inf) if clip is None else clip
    taus = (delay[0], delay[1] - delay[0], 1.0 - delay[1])

    balanced = np.where(np.arange(TAPS) % 2, 1.0, -1.0)      # Q0 first
    history = np.empty((rows, n + TAPS))
    history[:, :TAPS] = balanced[::-1]                        # column i + 7 holds Q0 before clock i
    fir = np.zeros(rows)
    v1 = np.zeros(rows)
    c2 = np.zeros(rows)
    run = np.zeros(rows)
    longest = np.zeros(rows)
    peak1 = np.zeros(rows)
    peak2 = np.zeros(rows)
    resets = np.zeros(rows, dtype=int)
    correlation = np.zeros(rows)
    energy = np.zeros(rows)
    bits = np.empty((rows, n), dtype=np.int8)
    y1 = np.empty((rows, n)) if keep else None
    y2 = np.empty((rows, n)) if keep else None

    def advance(tau, e_fir, nrz, ui):
        nonlocal v1, c2
        e1 = ui - e_fir
        c2 = c2 + k2 * (v1 * tau + 0.5 * k1 * e1 * tau * tau) - kc * nrz * tau
        v1 = np.clip(v1 + k1 * e1 * tau, -limit1, limit1)
        current = k2 * v1 - kc * nrz
        c2 = np.clip(c2, -limit2 - z * current, limit2 - z * current)
        return c2 + z * current

    for i in range(n):
        q0 = history[:, i + TAPS - 1]
        out2 = c2 + z * (k2 * v1 - kc * q0)
        b = np.where(out2 >= 0, 1.0, -1.0)
        run = np.where((run > 0) & (b == history[:, i + TAPS - 1]), run + 1, 1)
        bits[:, i] = b
        if keep:
            y1[:, i] = v1
            y2[:, i] = out2
        history[:, i + TAPS] = b
        fir_new = fir + (b - history[:, i]) / TAPS
        ui = u[:, i]

        a = advance(taus[0], fir, q0, ui)
        jump = c2 + z * (k2 * v1 - kc * b)
        c = advance(taus[1], fir, b, ui)
        d = advance(taus[2], fir_new, b, ui)
        fir = fir_new
        if i >= settle:
            correlation += b * out2
            energy += out2 * out2
            longest = np.maximum(longest, run)
            peak1 = np.maximum(peak1, np.abs(v1))
            peak2 = np.maximum(peak2, np.max(np.abs([out2, a, jump, c, d]), axis=0))

        if ovf_run:
            hit = run >= ovf_run
            if hit.any():
                v1 = np.where(hit, 0.0, v1)
                c2 = np.where(hit, 0.0, c2)
                fir = np.where(hit, 0.0, fir)
                run = np.where(hit, 0, run)
                resets += hit
                window = history[:, i + 1:i + TAPS + 1]
                window[hit] = balanced[::-1]
    with np.errstate(invalid="ignore", divide="ignore"):
        gain = correlation / energy
    return {"bits": bits, "peak1": peak1, "peak2": peak2, "longest": longest, "resets": resets,
            "gain": gain, "y1": y1, "y2": y2}


def scaled(coef, scale):
    """Loop coefficients with every RC product multiplied by scale."""
    k1, k2, kc, z = coef
    return k1 / scale, k2 / scale, kc / scale, z * scale


def int2_scaled(coef, factor):
    """Integrator 2 with C2 times factor and Rz over factor."""
    k1, k2, kc, z = coef
    return k1, k2 / factor, kc / factor, z


# LINEAR LOOP
def loop_polynomial(k1, k2, kc, z, delay=DELAY, length=24):
    """Numerator P of the sampled loop filter L(z) = P(z) / (1 - z^-1)^2."""
    # linear response to a single bit: the loop runs on deviations, so the
    # taps start at zero and the pulse is the only bit
    pulse = np.zeros(length)
    pulse[0] = 1.0
    taus = (delay[0], delay[1] - delay[0], 1.0 - delay[1])
    taps = np.zeros(TAPS)
    v1 = c2 = 0.0
    h = np.empty(length)

    def advance(v1, c2, tau, fir, nrz):
        e1 = -fir
        c2 = c2 + k2 * (v1 * tau + 0.5 * k1 * e1 * tau * tau) - kc * nrz * tau
        return v1 + k1 * e1 * tau, c2

    for i in range(len(pulse)):
        h[i] = c2 + z * (k2 * v1 - kc * taps[0])
        new = np.concatenate(([pulse[i]], taps[:-1]))
        v1, c2 = advance(v1, c2, taus[0], taps.mean(), taps[0])
        v1, c2 = advance(v1, c2, taus[1], taps.mean(), new[0])
        v1, c2 = advance(v1, c2, taus[2], new.mean(), new[0])
        taps = new
    return np.convolve(h, [1.0, -2.0, 1.0])[:length]


def ntf_poles(p, gain):
    """Poles of the NTF for quantizer gain `gain` (roots in z)."""
    den = np.zeros(len(p))
    den[:3] += [1.0, -2.0, 1.0]
    den = den - gain * p
    return np.roots(np.trim_zeros(den, 'b'))


def ntf_response(p, gain, freqs):
    zinv = np.exp(-2j * np.pi * freqs)
    num = (1 - zinv) ** 2
    den = num - gain * np.polyval(p[::-1], zinv)
    return num / den


def pole_radius(coef, gains, delay=DELAY):
    poly = loop_polynomial(*coef, delay)
    return max(np.abs(ntf_poles(poly, gain)).max() for gain in gains)


# MEASURES
def sine_rows(amplitude, n, settle, tones=TONES, phases=(0.0,)):
    t = np.arange(n + settle)
    rows = [amplitude * np.sin(2 * np.pi * cycles * t / n + phase) for cycles in tones for phase in phases]
    return np.array(rows)


def batch(points, rows, scales, clip, **options):
    """Every point at every RC scale through every input row; results indexed [point, scale, row]."""
    points = np.atleast_2d(points)
    grid = [(p, s, r) for p in range(len(points)) for s in range(len(scales)) for r in range(len(rows))]
    coef = np.array([scaled(points[p], scales[s]) for p, s, _ in grid])
    u = rows[[r for _, _, r in grid]]
    result = simulate(u, *coef.T, clip=clip, **options)
    shape = (len(points), len(scales), len(rows))
    return {key: (value.reshape(shape + value.shape[1:]) if isinstance(value, np.ndarray) else value)
            for key, value in result.items()}


def tone_sqnr(bits, settle, n, tones=TONES):
    """Noise averaged over the tones, as one SQNR in dB; bits indexed [..., tone, clock]."""
    lead = bits.shape[:-2]
    out = np.empty(lead)
    for index in np.ndindex(lead):
        noise = [10 ** (-in_band_sndr(bits[index + (t,)][settle:], cycles, n // (2 * OSR)) / 10)
                 for t, cycles in enumerate(tones)]
        out[index] = -10 * np.log10(np.mean(noise))
    return out


def clip_fs(factor=1.0):
    """Output ranges in full scale, integrator 2 referred to the unscaled coefficients."""
    return CLIP_V[0] / FS_V, CLIP_V[1] / FS_V * factor


def sqnr_trimmed(points, n, settle, factor=1.0):
    """Worst over RC_TRIMMED of the tone-averaged SQNR at -6 dBFS."""
    result = batch(points, sine_rows(0.5, n, settle), RC_TRIMMED, clip_fs(factor), settle=settle)
    return tone_sqnr(result["bits"], settle, n).min(axis=1), result


def largest_input(points, run_limit, scales=RC_DRIFTED, n=8192, settle=512, factor=1.0):
    """The 0.9 FS sine (tones and phases) and the 0.85 FS DC input, with the overload reset armed."""
    phases = (0.0, 2.1, 4.2)
    sine = sine_rows(SINE_FS, n, settle, TONES, phases)
    dc = np.full((1, n + settle), DC_FS)
    rows = np.vstack([sine, dc, -dc])
    result = batch(points, rows, scales, clip_fs(factor), ovf_run=run_limit, settle=settle)
    return result


def untrimmed(points, n=8192, settle=512, factor=1.0):
    """-6 dBFS SQNR (one tone) and integrator 1 peak with RC at the untrimmed extremes."""
    rows = sine_rows(0.5, n, settle, TONES[1:2])
    result = batch(points, rows, RC_UNTRIMMED, clip_fs(factor), settle=settle)
    sqnr = tone_sqnr(result["bits"], settle, n, TONES[1:2])
    return sqnr, result


# SEARCH
def evaluate(points, run_limit, n, settle):
    """Figures and feasibility of each point; integrator 2 left unclipped (its scale comes after)."""
    points = np.atleast_2d(points)
    table = []
    for start in range(0, len(points), 16):
        chunk = points[start:start + 16]
        sqnr, half = sqnr_trimmed(chunk, n, settle, factor=np.inf)
        large = largest_input(chunk, run_limit, factor=np.inf)
        sqnr30, wide = untrimmed(chunk, factor=np.inf)
        for index, point in enumerate(chunk):
            gain = half["gain"][index, 1].mean()
            row = {"k1": point[0], "k2": point[1], "kc": point[2], "z": point[3], "sqnr": sqnr[index],
                   "gain": gain, "radius": pole_radius(point, gain * np.array(POLE_GAINS)),
                   "idle": pole_radius(point, [gain * IDLE_GAIN]),
                   "longest": large["longest"][index].max(),
                   "resets": large["resets"][index].sum(), "half1": half["peak1"][index].max() * FS_V,
                   "peak1": large["peak1"][index].max() * FS_V, "sqnr30": sqnr30[index].min(),
                   "wide1": wide["peak1"][index].max() * FS_V}
            row["feasible"] = bool(row["radius"] <= POLE_LIMIT and row["idle"] < 1 and row["resets"] == 0
                                   and row["half1"] <= SWING_V and row["peak1"] <= RANGE_USE * CLIP_V[0]
                                   and row["sqnr30"] >= 60 and row["wide1"] < CLIP_V[0])
            table.append(row)
    return table


def search(run_limit, draws=384, rounds=4, local=32, finalists=8, seed=SEED, quick=8192, full=16384):
    rng = np.random.default_rng(seed)
    low = np.array([BOX[key][0] for key in ("k1", "kc", "z")])
    high = np.array([BOX[key][1] for key in ("k1", "kc", "z")])

    def points(free):
        return np.column_stack([free[:, 0], np.full(len(free), K2_REF), free[:, 1], free[:, 2]])

    # random draw
    free = low + (high - low) * rng.random((draws, 3))
    table = [dict(row, stage="draw") for row in evaluate(points(free), run_limit, quick, 512)]

    # local refinement around the best feasible points, with a shrinking step
    step = 0.08
    for round_index in range(rounds):
        best = sorted((row for row in table if row["feasible"]), key=lambda row: -row["sqnr"])[:4]
        centres = np.array([[row["k1"], row["kc"], row["z"]] for row in best])
        moves = centres[rng.integers(len(centres), size=local)] * (1 + step * rng.standard_normal((local, 3)))
        moves = np.clip(moves, low, high)
        table += [dict(row, stage=f"local {round_index + 1}") for row in evaluate(points(moves), run_limit, quick, 512)]
        step *= 0.6

    # full measure on the finalists
    best = sorted((row for row in table if row["feasible"]), key=lambda row: -row["sqnr"])[:finalists]
    # rounded to the digits that the design carries
    for row in best:
        for key in ("k1", "kc", "z"):
            row[key] = round(float(row[key]), 3)
    chosen = np.array([[row["k1"], row["k2"], row["kc"], row["z"]] for row in best])
    full_sqnr, _ = sqnr_trimmed(chosen, full, 1024, factor=np.inf)
    for row, value in zip(best, full_sqnr):
        row["full"] = value
    return table, max(best, key=lambda row: row["full"])


# INTEGRATOR 2 SCALE
def int2_factor(coef, run_limit):
    """Smallest C2 factor, in steps of 0.05, that keeps integrator 2 within its swing and range."""
    half = batch(coef, np.vstack([sine_rows(0.5, 8192, 512, TONES),
                                  np.full((1, 8704), 0.5), np.full((1, 8704), -0.5)]),
                 RC_DRIFTED, None, settle=512)
    large = largest_input(coef, run_limit, factor=np.inf)
    need = max(half["peak2"].max() * FS_V / (RANGE_USE * SWING_V),
               large["peak2"].max() * FS_V / (RANGE_USE * CLIP_V[1]))
    return np.ceil(need * 20) / 20, half["peak2"].max() * FS_V, large["peak2"].max() * FS_V


# COMPONENT VALUES
def components(coef=None, factor=None, ramp_clocks=None):
    k1, k2, kc, z = coef or (K1, K2, KC, Z)
    factor = INT2_SCALE if factor is None else factor
    ramp_clocks = engine()["RAMP_CLOCKS"] if ramp_clocks is None else ramp_clocks
    c1 = TS / (k1 * R1)
    c2 = C2_BASE * factor
    r2 = TS / (k2 * C2_BASE)
    rc = 1.6 * TS / (kc * C2_BASE)
    rz = z * TS / c2
    rtap = 12.8 * R1
    trip = 2 * REF_V * ramp_clocks * TS / (rtap * c1 * (1 + HALF_LSB)) * (1 - RAMP_SHORTFALL)
    rth = 1 / (1 / (rc + NRZ_RON) - trip / (REF_V * r2))
    pulldown = 1 / ((INT1_CM_V - VG2_V) / (VG2_V * r2) + (NRZ_MEAN_V - VG2_V) / (VG2_V * rc))
    return {"R1": R1, "C1": c1, "Rdac": 1.6 * R1, "Rtap": rtap, "R2": r2, "C2": c2, "Rc": rc, "Rz": rz,
            "Rth": rth, "Rpd": pulldown}


def ramp_v(ramp_clocks, c1):
    """Integrator 1's held trim ramp, differential volts."""
    return 2 * REF_V * ramp_clocks * TS / (12.8 * R1 * c1)


def recovery(coef, run_limit, clip, delay=DELAY, ends=range(200, 200 + 48)):
    """Worst clocks, over the step's end, after a 1.2 FS step until every 32-bit mean is within 0.1 FS of 0.5 FS.

    The step starts at clock 100 and lasts at least 100 clocks, more than the run limit plus 24.
    """
    ends = list(ends)
    u = np.full((len(ends), max(ends) + 400), 0.5)
    for row, end in enumerate(ends):
        u[row, 100:end] = 1.2
    result = simulate(u, *coef, delay, clip=clip, ovf_run=run_limit)
    worst = 0
    for row, end in enumerate(ends):
        settled = settled_from(result["bits"][row], end, 0.5, 0.1)
        if settled is None:
            return None, result["resets"].min()
        worst = max(worst, settled - end)
    return worst, result["resets"].min()


# REPORT
def report(out, args):
    parts = engine()
    run_limit = parts["RUN_LIMIT"]
    coef = (K1, K2, KC, Z)
    final = int2_scaled(coef, INT2_SCALE)
    clip = clip_fs()
    say = out.append
    failures = []

    say("# written by model/loop_study.py; do not edit")
    say(f"coefficients k1={K1} k2={K2} kc={KC} z={Z}, integrator 2 scaled by {INT2_SCALE} "
        f"(k2={final[1]:.4f} kc={final[2]:.4f}), NRZ and FIR delays {DELAY[0]}/{DELAY[1]} Ts")
    say(f"output ranges {CLIP_V[0]}/{CLIP_V[1]} V (benches/ota_range.sp, tt_1p20V_27C), run limit {run_limit}")
    for name, value in components().items():
        say(f"  {name:5s} {value:.4g}")
    say(f"Rth and Rpd follow from the trip point and VG2 = {VG2_V} V; ramp {parts['RAMP_CLOCKS']} clocks")

    if args.search:
        say("")
        say(f"SEARCH (seed {SEED}, {args.draws} draws in k1 {BOX['k1']} kc {BOX['kc']} z {BOX['z']} "
            f"with k2 = {K2_REF}, then local rounds)")
        say("SQNR at -6 dBFS on 8192 clocks, worst of RC x 0.95/1.0/1.05; longest run, resets and integrator 1 "
            f"peak at {SINE_FS} FS sine and {DC_FS} FS DC with RC x {RC_DRIFTED[0]:.3f} to {RC_DRIFTED[2]:.3f}; "
            "worst SQNR and integrator 1 peak at RC x 0.7/1.3; pole radius over gains "
            + "/".join(str(g) for g in POLE_GAINS) + f" and at {IDLE_GAIN} (idle) of the effective gain")
        table, chosen = search(run_limit, draws=args.draws)
        say(f"  {'stage':8s} {'k1':>6s} {'k2':>6s} {'kc':>6s} {'z':>6s} {'SQNR':>6s} {'full':>6s} {'radius':>6s} "
            f"{'idle':>6s} {'run':>4s} {'reset':>5s} {'0.5 V':>6s} {'0.9 V':>6s} {'30% dB':>6s} {'30% V':>6s} ok")
        for row in sorted(table, key=lambda row: -row["sqnr"]):
            full = f"{row['full']:6.1f}" if "full" in row else "     -"
            say(f"  {row['stage']:8s} {row['k1']:6.3f} {row['k2']:6.3f} {row['kc']:6.3f} {row['z']:6.3f} "
                f"{row['sqnr']:6.1f} {full} {row['radius']:6.3f} {row['idle']:6.3f} {row['longest']:4.0f} {row['resets']:5d} "
                f"{row['half1']:6.3f} {row['peak1']:6.3f} {row['sqnr30']:6.1f} {row['wide1']:6.3f} "
                f"{'yes' if row['feasible'] else 'no'}")
        say(f"chosen: k1={chosen['k1']:.3f} k2={chosen['k2']:.3f} kc={chosen['kc']:.3f} z={chosen['z']:.3f}, "
            f"{chosen['full']:.1f} dB on 16384 clocks")
        point = (round(chosen["k1"], 3), round(chosen["k2"], 3), round(chosen["kc"], 3), round(chosen["z"], 3))
        factor, half, large = int2_factor(point, run_limit)
        say(f"integrator 2 unscaled: {half:.3f} V peak at 0.5 FS, {large:.3f} V at the largest inputs; "
            f"factor {factor:.2f}")
        if point != coef or abs(factor - INT2_SCALE) > 1e-9:
            say(f"the chosen point differs from K1, K2, KC, Z = {coef} and INT2_SCALE = {INT2_SCALE}")
            failures.append("search")

    say("")
    say("SQNR AT -6 dBFS (16384 clocks, noise averaged over three tones, integrator peaks in V)")
    worst = 1e9
    for delay in ((0.52, 0.65), DELAY, (0.58, 0.85)):
        scales = (0.7, 0.95, 1.0, 1.05, 1.3)
        result = batch(final, sine_rows(0.5, args.points, 1024), scales, clip, settle=1024, delay=delay)
        sqnr = tone_sqnr(result["bits"], 1024, args.points)[0]
        cells = [f"{s:4.2f}: {q:5.1f} dB ({p1 * FS_V:.2f}/{p2 * FS_V:.2f})" for s, q, p1, p2 in
                 zip(scales, sqnr, result["peak1"][0].max(axis=1), result["peak2"][0].max(axis=1))]
        if delay == DELAY:
            worst = min(sqnr[1:4])
        say(f"  delay {delay[0]:.2f}/{delay[1]:.2f}  " + "  ".join(cells))
    say(f"  worst with RC within 5%: {worst:.1f} dB")

    say("")
    say(f"LARGEST INPUT ({SINE_FS} FS sine, tones {TONES}, three phases; {DC_FS} FS DC both signs; "
        f"overload reset at {run_limit})")
    scales = (RC_DRIFTED[0], 1.0, RC_DRIFTED[2], 0.7, 1.3)
    large = largest_input(final, run_limit, scales=scales)
    longest_trimmed = 0
    for index, scale in enumerate(scales):
        runs = large["longest"][0, index]
        if index < 3:
            longest_trimmed = max(longest_trimmed, runs.max())
        say(f"  RC x {scale:.3f}: longest run {runs[:-2].max():.0f} (sine) {runs[-2:].max():.0f} (DC), "
            f"resets {large['resets'][0, index].sum()}, peaks {large['peak1'][0, index].max() * FS_V:.3f}/"
            f"{large['peak2'][0, index].max() * FS_V:.3f} V")
    resets = large["resets"][0, :3].sum()
    say(f"  longest run with RC over the trimmed range and its drift: {longest_trimmed:.0f}, "
        f"{run_limit - longest_trimmed:.0f} below the run limit")
    peak1 = large["peak1"][0, :3].max() * FS_V
    peak2 = large["peak2"][0, :3].max() * FS_V
    if resets or peak1 > RANGE_USE * CLIP_V[0] or peak2 > RANGE_USE * CLIP_V[1]:
        failures.append("largest input")

    say("")
    say("INTEGRATOR 2 AT 0.5 FS (sine and DC, RC over the trimmed range and its drift)")
    rows = np.vstack([sine_rows(0.5, 8192, 512), np.full((1, 8704), 0.5), np.full((1, 8704), -0.5)])
    half = batch(final, rows, RC_DRIFTED, clip, settle=512)
    say(f"  peaks {half['peak1'].max() * FS_V:.3f} V (integrator 1), {half['peak2'].max() * FS_V:.3f} V "
        f"(integrator 2) against {SWING_V} V")
    if max(half["peak1"].max(), half["peak2"].max()) * FS_V > SWING_V:
        failures.append("swing at 0.5 FS")

    say("")
    say("NTF POLE RADIUS AGAINST QUANTIZER GAIN, relative to the effective gain at -6 dBFS")
    gain = simulate(sine_rows(0.5, 8192, 512), *final, clip=clip, settle=512)["gain"].mean()
    poly = loop_polynomial(*final)
    say(f"  effective gain {gain:.3f}; " + "  ".join(f"{g}: {np.abs(ntf_poles(poly, g * gain)).max():.3f}"
                                                   for g in (0.25, 0.35, 0.5, 1, 2, 4)))
    if max(np.abs(ntf_poles(poly, g * gain)).max() for g in POLE_GAINS) > POLE_LIMIT or \
            np.abs(ntf_poles(poly, IDLE_GAIN * gain)).max() >= 1:
        failures.append("pole radius")
    for amplitude, label in ((DC_FS, f"{DC_FS} FS DC"), (0.0, "idle")):
        gain_at = simulate(np.full(8704, amplitude), *final, clip=clip, settle=512)["gain"][0]
        say(f"  {label}: effective gain {gain_at / gain:.2f} of it")

    say("")
    say("DC INPUT AT 0.5 FS: triangle-weighted mean of clocks 64 to 191, error in % of full scale")
    for scale in (0.7, 1.0, 1.3):
        bits = simulate(np.full(192, 0.5), *scaled(final, scale), clip=clip)["bits"][0]
        say(f"  RC x {scale:.2f}: {100 * (weighted_mean(bits[64:]) - 0.5):+.3f}")

    clocks, resets = recovery(final, run_limit, clip)
    say(f"recovery after a 1.2 FS step with the overload reset at {run_limit} ({resets} or more resets "
        f"during the step): {clocks} clocks at worst over 48 step lengths")
    if clocks is None or clocks > 64:
        failures.append("recovery")

    say("")
    values = components()
    say(f"TRIM: ramp of {parts['RAMP_CLOCKS']} clocks holds {ramp_v(parts['RAMP_CLOCKS'], values['C1']):.3f} V "
        f"at nominal C1; integrator 2 gains (M + z) k2 = "
        f"{(parts['COMPARE_CLOCKS'] + Z) * final[1]:.2f} per full scale in M = {parts['COMPARE_CLOCKS']} clocks")
    if not 0 < values["Rth"] < 1e6:
        failures.append("Rth")
    say("")
    say("constraints: " + (", ".join(failures) + " failed" if failures else "all met"))
    return values, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=int, default=16384)
    parser.add_argument("--search", action="store_true", help="run the seeded search and print its table")
    parser.add_argument("--draws", type=int, default=384)
    parser.add_argument("--report", help="write the report to this file as well")
    parser.add_argument("--write", help="write the component values to this file")
    args = parser.parse_args()
    out = []
    values, failures = report(out, args)
    text = "\n".join(out) + "\n"
    print(text, end="")
    if args.report:
        with open(args.report, "w") as handle:
            handle.write(text)
    if args.write:
        with open(args.write, "w") as handle:
            handle.write("# written by model/loop_study.py --write; do not edit\n")
            for name, value in values.items():
                handle.write(f"{name} {value:.4g}\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
