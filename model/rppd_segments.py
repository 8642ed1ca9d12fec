"""Segment lengths of the drawn rppd resistors, solved on the kit's own model at tt, 27 C."""
import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.spiceinit import write_spiceinit  # noqa: E402
from model.params import spice_number, spice_params  # noqa: E402

# RESISTORS OF THE DRAWN LEAVES
# group: design parameter, width in um, straight segments in series
GROUPS = {
    "tap": ("fir_rtap", 0.5, 4),
    "c": ("fir_rc", 0.5, 2),
    "th": ("int2_rth", 0.5, 4),
    "1": ("int1_r1", 1.0, 1),
    "2": ("int2_r2", 1.0, 1),
    "z": ("int2_rz", 1.0, 1),
    "pd": ("int2_rpd", 1.0, 1),
}
# resistors of each group and leaf, every one a chain of its group's segments
LEAVES = {
    "tap_resistors": {"tap": [f"{side}{k}" for k in range(8) for side in "pn"], "c": ["p", "n"]},
    "int1_resistors": {"1": ["p", "n"]},
    "int2_resistors": {"2": ["p", "n"], "z": ["p", "n"], "pd": ["p", "n"], "th": ["p", "n"]},
}
GRID_UM = 0.005             # Magic's grid under the kit's magscale
PROBE_UM = (20.0, 200.0)    # two lengths that fix the straight segment's affine R(l)
VOLTS = 0.1


def design_values():
    return spice_params(os.path.join(ROOT, "spice", "loop_values.sp"))


def chain_deck(chains):
    """A deck that prints the resistance of each chain of straight segments, chains as {key: (w_um, [l_um])}."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    lines = ["rppd chains", f".lib {kit}/cornerRES.lib res_typ", ".temp 27"]
    for index, (key, (width, lengths)) in enumerate(chains.items()):
        nodes = [f"a{index}"] + [f"m{index}_{k}" for k in range(len(lengths) - 1)] + ["0"]
        lines.append(f"v{index} a{index} 0 {VOLTS}")
        for k, length in enumerate(lengths):
            lines.append(f"xr{index}_{k} {nodes[k]} {nodes[k + 1]} 0 rppd w={width}u l={length}u b=0 m=1")
    lines.append(".control")
    lines.append("op")
    for index, key in enumerate(chains):
        lines.append(f"let r{index} = {VOLTS} / -i(v{index})")
        lines.append(f'echo "chain {key} = $&r{index}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_chains(output, keys):
    found = dict(re.findall(r"^chain (\S+) = (\S+)$", output, re.M))
    missing = [key for key in keys if key not in found]
    if missing:
        raise RuntimeError(f"no resistance printed for {', '.join(missing)}")
    values = {key: float(found[key]) for key in keys}
    if not all(value > 0 for value in values.values()):
        raise RuntimeError(f"a chain is not positive: {values}")
    return values


def chain_resistances(chains):
    with tempfile.TemporaryDirectory() as folder:
        write_spiceinit(folder)
        with open(os.path.join(folder, "chains.sp"), "w") as handle:
            handle.write(chain_deck(chains))
        result = subprocess.run(["ngspice", "-b", "chains.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise RuntimeError("ngspice failed on the rppd chains:\n" + output[-2000:])
    return parse_chains(output, list(chains))


def snap(length):
    return round(length / GRID_UM) * GRID_UM


def solve(values=None):
    """Segment length in um for each group, so that its chain equals its design value."""
    values = values or design_values()
    probes = {}
    for group, (_, width, _) in GROUPS.items():
        for k, length in enumerate(PROBE_UM):
            probes[f"{group}.{k}"] = (width, [length])
    measured = chain_resistances(probes)
    lengths, slopes = {}, {}
    for group, (name, width, count) in GROUPS.items():
        low, high = measured[f"{group}.0"], measured[f"{group}.1"]
        slope = (high - low) / (PROBE_UM[1] - PROBE_UM[0])
        head = low - slope * PROBE_UM[0]
        slopes[group] = slope
        lengths[group] = snap((values[name] / count - head) / slope)

    # The affine fit is checked on the chains themselves, within half a grid
    # step of each segment.
    totals = chain_resistances({group: (GROUPS[group][1], [lengths[group]] * GROUPS[group][2])
                                for group in GROUPS})
    for group, (name, _, count) in GROUPS.items():
        allowed = 0.51 * GRID_UM * count * slopes[group] + 1e-5 * values[name]
        if abs(totals[group] - values[name]) > allowed:
            raise RuntimeError(f"{group}: chain of {totals[group]:.1f} ohm against {values[name]:.1f} ohm")
    return lengths, totals


# SCHEMATIC CHECK
_INSTANCE = re.compile(r"^C \{sg13g2_pr/rppd\.sym\}[^{]*\{(.*?)\}", re.M | re.S)


def schematic_resistors(text):
    """Every rppd instance of an xschem schematic as {name: {w, l, b}} in um."""
    found = {}
    for body in _INSTANCE.findall(text):
        fields = dict(re.findall(r"(\w+)=(\S+)", body))
        name = fields.get("name")
        if name is None or name in found:
            raise ValueError(f"rppd instance without a name or named twice: {name}")
        try:
            found[name] = {key: spice_number(fields[key]) * (1e6 if key in "wl" else 1) for key in ("w", "l", "b")}
        except (KeyError, ValueError):
            raise ValueError(f"{name}: w, l and b must be plain numbers, got {body!r}")
    return found


def check_schematic(cell, text, lengths):
    """Names of the instances whose sizes differ from the solved segments; an empty list passes."""
    found = schematic_resistors(text)
    wanted = {}
    for group, members in LEAVES[cell].items():
        _, width, count = GROUPS[group]
        for member in members:
            for k in range(count):
                wanted[f"R{group}_{member}_s{k}"] = (width, lengths[group])
    wrong = sorted(set(found) ^ set(wanted))
    for name in set(found) & set(wanted):
        width, length = wanted[name]
        size = found[name]
        if abs(size["w"] - width) > 1e-6 or abs(size["l"] - length) > GRID_UM / 2 or size["b"] != 0:
            wrong.append(name)
    return sorted(wrong)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="compare the leaves' schematics with the solution")
    args = parser.parse_args()
    values = design_values()
    lengths, totals = solve(values)
    for group, (name, width, count) in GROUPS.items():
        print(f"{group:4s} {name:9s} w {width} um, {count} x {lengths[group]:.3f} um, "
              f"{totals[group]:.1f} ohm against {values[name]:.1f}")
    if args.check:
        failed = False
        for cell in LEAVES:
            with open(os.path.join(ROOT, "xschem", f"{cell}.sch")) as handle:
                wrong = check_schematic(cell, handle.read(), lengths)
            if wrong:
                print(f"{cell}: sizes differ from the solution at {', '.join(wrong)}")
                failed = True
        return 1 if failed else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
