"""Merges the parallel fingers and units of a Magic extraction into the schematic's devices."""
import argparse
import collections
import decimal
import pathlib
import re
import shlex
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIM_MODELS = ("cap_cmim",)
KEPT_MODELS = ("rppd",)
UNIT = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SMALL_COUPLING = 0.01   # of the smaller of the two nodes' totals
FLOATING_HOLD = 1e9     # ohm from a capacitor-only node to vss
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)$")
BODY_MODELS = ("rppd",)
MAGIC_NODE = re.compile(r"^a_(n?[0-9]+)_(n?[0-9]+)#$")


def value(text):
    """A SPICE number with an optional scale letter."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * UNIT[match.group(2)]


def joined_lines(text):
    """The netlist's lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def split_instance(line):
    """Name, nets, model and parameters of an X line."""
    words = line.split()
    nets = []
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key] = text
        else:
            nets.append(word)
    if len(nets) < 2:
        raise ValueError(f"no model on: {line}")
    return words[0], nets[:-1], nets[-1], params


def schematic_names(text):
    """Schematic device names by model, unordered channel nets, gate, body and length."""
    names = {}
    for line in joined_lines(text):
        if not line.lower().startswith("x"):
            continue
        name, nets, model, params = split_instance(line)
        if model in MOS_MODELS and len(nets) == 4 and "l" in params:
            key = (model, frozenset((nets[0], nets[2])), nets[1], nets[3], round(value(params["l"]), 12))
        elif model in MIM_MODELS and len(nets) == 2:
            key = (model, nets[0], nets[1])
        else:
            continue
        names.setdefault(key, []).append(name)
    return names


def merge(text, schematic="", bodies=None):
    """The merged netlist, and counts of devices read, merged away and dropped.

    A merged device that matches exactly one schematic device takes its name,
    so that a bench can probe it as on the schematic. bodies maps a resistor
    body node to its resistor's two terminals (see rppd_bodies)."""
    names = schematic_names(schematic)
    bodies = bodies or {}
    out = []
    groups = {}
    order = []
    counts = {"read": 0, "dropped": 0, "written": 0, "capacitors": 0, "floating_nodes": 0, "bodies": 0}
    in_subckt = False
    capacitors = collections.Counter()
    device_nets = set()
    ports = []
    for line in joined_lines(text):
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            in_subckt = True
            ports = stripped.split()[2:]
            out.append(line)
            continue
        if lowered.startswith(".ends"):
            if not in_subckt:
                raise ValueError(".ends without .subckt")
            for key in order:
                match = names.get(schematic_key(key), [])
                if len(match) == 1:
                    groups[key]["name"] = match[0]
                out.append(written(key, groups[key]))
                counts["written"] += 1
            ground = "vss" if "vss" in ports else None
            wiring = capacitors
            if bodies:
                if ground is None:
                    raise ValueError("resistor bodies, and no vss for their substrate part")
                stray = set(bodies) & (device_nets | set(ports))
                if stray:
                    raise ValueError(f"resistor bodies on device terminals or ports: {' '.join(sorted(stray))}")
                wiring = fold_bodies(capacitors, bodies, ground)
                counts["bodies"] = len(bodies)
            reduced, floating = reduce_capacitors(wiring, device_nets | set(ports), ground)
            for index, ((first, second), farads) in enumerate(sorted(reduced.items())):
                out.append(f"Cm{index} {first} {second} {farads:.6g}")
            # A node held only by capacitors slowed every loop time point
            # twofold. 1 Gohm to ground gives it a DC level and leaves its
            # coupling as drawn above a few kHz.
            if floating and ground is None:
                raise ValueError("nodes that touch only capacitors, and no vss to hold them")
            for index, node in enumerate(floating):
                out.append(f"Rf{index} {node} {ground} {FLOATING_HOLD:g}")
            counts["capacitors"] += len(reduced)
            counts["floating_nodes"] += len(floating)
            groups.clear()
            order.clear()
            capacitors.clear()
            device_nets.clear()
            in_subckt = False
            out.append(line)
            continue
        if stripped[:1].lower() == "c" and in_subckt:
            words = stripped.split()
            if len(words) != 4:
                raise ValueError(f"a capacitor needs two nets and a value: {line}")
            if words[1] != words[2]:
                capacitors[tuple(sorted(words[1:3]))] += value(words[3])
            continue
        if not stripped.lower().startswith("x"):
            if stripped and not stripped.startswith("*") and stripped[0].lower() not in "r.":
                raise ValueError(f"unexpected line: {line}")
            out.append(line)
            continue

        name, nets, model, params = split_instance(stripped)
        counts["read"] += 1
        device_nets.update(nets)
        if model not in MOS_MODELS + MIM_MODELS + KEPT_MODELS:
            raise ValueError(f"unknown model {model} on: {line}")

        # A device with every terminal on one net carries nothing.
        if len(set(nets)) == 1:
            counts["dropped"] += 1
            continue
        if model in KEPT_MODELS:
            out.append(line)
            counts["written"] += 1
            continue

        if model in MOS_MODELS:
            if len(nets) != 4:
                raise ValueError(f"a MOS needs four nets: {line}")
            drain, gate, source, body = nets
            flipped = source < drain
            if flipped:
                drain, source = source, drain
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in ("w", "ad", "as", "pd", "ps", "ng")))
            key = (model, drain, gate, source, body, rest)
            geometry = {k: value(params[k]) for k in ("w", "ad", "as", "pd", "ps")}
            geometry["ng"] = int(params.get("ng", "1"))
            if flipped:
                geometry["ad"], geometry["as"] = geometry["as"], geometry["ad"]
                geometry["pd"], geometry["ps"] = geometry["ps"], geometry["pd"]
        else:
            if len(nets) != 2:
                raise ValueError(f"a MIM needs two nets: {line}")
            rest = tuple(sorted((k, v) for k, v in params.items() if k != "m"))
            key = (model, nets[0], nets[1], rest)
            geometry = {"m": int(params.get("m", "1"))}
        if key not in groups:
            groups[key] = {"name": name, **{k: 0 for k in geometry}}
            order.append(key)
        for k, v in geometry.items():
            groups[key][k] += v
    if in_subckt:
        raise ValueError("no .ends")
    return "\n".join(out) + "\n", counts


def fold_bodies(capacitors, bodies, ground):
    """Wiring with each resistor body's couplings split between its resistor's two terminals.

    Magic puts a resistor's body on a node of its own that no device touches,
    so its couplings to other bodies and wires would load nothing. Each
    coupling goes half to each terminal (a quarter to each pair of terminals
    between two bodies). The body's capacitance to ground stays on the body,
    which then loads nothing: the kit's rppd already carries that capacitance
    at its ends, and signoff checks a given extraction's total against
    Magic's, which counts it."""
    missing = set(bodies) - {node for pair in capacitors for node in pair}
    if missing:
        raise ValueError(f"resistor bodies with no capacitance: {' '.join(sorted(missing))}")

    folded = collections.Counter()
    for (first, second), farads in capacitors.items():
        if ground in (first, second) and (first in bodies or second in bodies):
            folded[(first, second)] += farads
            continue
        ends = [bodies.get(node, (node,)) for node in (first, second)]
        share = farads / (len(ends[0]) * len(ends[1]))
        for one in ends[0]:
            for other in ends[1]:
                if one != other:
                    folded[tuple(sorted((one, other)))] += share
    return folded


def reduce_capacitors(capacitors, kept, ground):
    """Wiring capacitance with small couplings grounded, and the nodes that touch only capacitors.

    A coupling under SMALL_COUPLING of the smaller total of its two nodes goes
    to ground at both ends, so every node keeps its total capacitance. Nodes
    that touch only capacitors (Magic puts a resistor body's capacitance on
    one) are returned for a DC path of their own."""
    caps = collections.Counter(capacitors)
    floating = sorted({node for pair in caps for node in pair} - kept)
    if ground is None:
        return caps, floating

    totals = collections.Counter()
    for (first, second), farads in caps.items():
        totals[first] += farads
        totals[second] += farads
    reduced = collections.Counter()
    for (first, second), farads in caps.items():
        if ground in (first, second) or farads >= SMALL_COUPLING * min(totals[first], totals[second]):
            reduced[(first, second)] += farads
            continue
        for node in (first, second):
            reduced[tuple(sorted((node, ground)))] += farads
    return reduced, floating


def magic_bodies(ext_text):
    """Body node and terminals of each resistor in Magic's .ext, in Magic's names."""
    found = []
    for line in ext_text.splitlines():
        if not line.startswith("device"):
            continue
        words = shlex.split(line)
        if len(words) < 3 or words[1] != "rsubckt" or words[2] not in BODY_MODELS:
            continue
        nodes = [word for word in words[7:] if "=" not in word]
        # substrate, body, perimeter and attributes, then name, length and attributes of each terminal
        if len(nodes) != 10:
            raise ValueError(f"a resistor needs a substrate, a body and two terminals: {line}")
        found.append((nodes[1], (nodes[4], nodes[7])))
    return found


def ext_unit(ext_text):
    """Microns a Magic .ext coordinate unit."""
    for line in ext_text.splitlines():
        words = line.split()
        if words[:1] == ["scale"] and len(words) == 4:
            return decimal.Decimal(words[3]) / 100
    raise ValueError("no scale line in the .ext")


def renamed(magic_name, unit):
    """signoff's name of a Magic node that Magic named by its position."""
    match = MAGIC_NODE.match(magic_name)
    if not match:
        return None
    parts = []
    for word in match.groups():
        microns = decimal.Decimal(word.replace("n", "-")) * unit
        parts.append(format(microns.normalize(), "f").replace("-", "n").replace(".", "_"))
    return "net_" + "_".join(parts)


def rppd_bodies(ext_text, magic_netlist, extracted):
    """Each rppd body node of the extracted netlist, with its resistor's two terminals.

    The extracted netlist gives the body terminal of every rppd as the
    substrate, and its body appears only in Magic's .ext device line. Magic's
    own netlist has the same instances in the same order under Magic's names,
    which ties the two sets of names together at every terminal. A body,
    which touches no device, is renamed by the rule that renames the
    terminals, and that rule is checked on every terminal first."""
    unit = ext_unit(ext_text)

    def resistors(text):
        rows = []
        for line in joined_lines(text):
            if line[:1] in ("X", "x"):
                name, nets, model, params = split_instance(line)
                if model in BODY_MODELS:
                    rows.append((name, nets, params.get("l"), params.get("w")))
        return rows

    magic, ours = resistors(magic_netlist), resistors(extracted)
    if len(magic) != len(ours):
        raise ValueError(f"{len(magic)} resistors in Magic's netlist, {len(ours)} in the extracted one")
    names = {}
    for (name, nets, length, width), (other, others, other_length, other_width) in zip(magic, ours):
        if (name, length, width) != (other, other_length, other_width) or len(nets) != len(others):
            raise ValueError(f"resistor {name} differs between the two netlists")
        for net, ours_net in zip(nets, others):
            if names.setdefault(net, ours_net) != ours_net:
                raise ValueError(f"Magic's net {net} is both {names[net]} and {ours_net}")
            expected = renamed(net, unit)
            if expected is not None and expected != ours_net:
                raise ValueError(f"Magic's net {net} is {ours_net}, not {expected}")

    found = magic_bodies(ext_text)
    if len(found) != len(magic):
        raise ValueError(f"{len(found)} resistors in the .ext, {len(magic)} in Magic's netlist")
    bodies = {}
    for body, terminals in found:
        name = renamed(body, unit)
        if name is None:
            raise ValueError(f"resistor body {body} is not named by its position")
        if name in bodies:
            raise ValueError(f"two resistors share the body {name}")
        try:
            bodies[name] = tuple(names[terminal] for terminal in terminals)
        except KeyError as error:
            raise ValueError(f"resistor terminal {error.args[0]} is on no resistor of Magic's netlist") from None
    return bodies


def schematic_key(key):
    """The schematic_names key of a merged group."""
    if key[0] in MOS_MODELS:
        model, drain, gate, source, body, rest = key
        return (model, frozenset((drain, source)), gate, body, round(value(dict(rest)["l"]), 12))
    return key[:3]


def written(key, group):
    """One merged device line."""
    model = key[0]
    if model in MOS_MODELS:
        _, drain, gate, source, body, rest = key
        extra = " ".join(f"{k}={v}" for k, v in rest)
        return (f"{group['name']} {drain} {gate} {source} {body} {model} "
                f"ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g} "
                f"w={group['w']:.6g} ng={group['ng']} {extra}").rstrip()
    _, plus, minus, rest = key
    extra = " ".join(f"{k}={v}" for k, v in rest)
    return f"{group['name']} {plus} {minus} {model} {extra} m={group['m']}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--schematic", help="the cell's schematic netlist, for device names")
    parser.add_argument("--magic", help="signoff's extraction folder with Magic's flat.ext and flat.spice")
    args = parser.parse_args()
    schematic = ""
    if args.schematic:
        schematic = pathlib.Path(args.schematic).read_text()
    source = pathlib.Path(args.source).read_text()

    # A netlist with resistors and no .ext would keep their bodies unloaded.
    bodies = {}
    if args.magic:
        folder = pathlib.Path(args.magic)
        bodies = rppd_bodies((folder / "flat.ext").read_text(), (folder / "flat.spice").read_text(), source)
    elif any(f" {model} " in line for line in source.splitlines() for model in BODY_MODELS):
        sys.exit(f"{args.source}: resistors, and no --magic folder for their bodies")
    text, counts = merge(source, schematic, bodies)
    if counts["read"] == 0:
        sys.exit(f"{args.source}: no devices")
    with open(args.target, "w") as handle:
        handle.write(f"* merged from {args.source} by layout/merge_parallel.py\n" + text)
    print(f"{args.target}: {counts['read']} devices read, {counts['dropped']} shorted dropped, "
          f"{counts['written']} written, {counts['bodies']} resistor bodies folded, "
          f"{counts['floating_nodes']} capacitor-only nodes held, "
          f"{counts['capacitors']} capacitors")


if __name__ == "__main__":
    main()
