"""Reduce the extracted netlist of the ccia core to the devices of its schematic.

Usage: merge.py EXTRACTED SCHEMATIC OUT

- Transistor fingers with the same model, length, width, gate, bulk and source-drain pair
  become one instance written as the schematic writes that device: the width of one copy, nf
  fingers to a copy and m copies. Each copy then takes the mismatch draw of the schematic's
  copy, where m copies of a single finger would draw for the finger alone, and every size
  stays inside the kit's bins.
- A dummy with its gate, source and drain on one net carries no current, and Magic gives it
  the whole shared diffusion of its row. Its junction areas and perimeters go to a device with
  a source or drain on that net and the same bulk, and the dummy is dropped.
- Parallel capacitor units of one size become one instance with m, as in the schematic.
- A chain of resistor segments joined only to each other becomes one resistor of their summed
  length. The segments' own contact resistance (under 1 % of each resistor) is then counted
  once; the capacitance on the inner heads goes to the chain's ends.
- A coupling under 1 fF between two nets becomes a capacitance to VSS on each, unless it
  touches a virtual ground, where every coupling is kept.
"""

import collections
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
KEPT = {"vgp", "vgn"}
SMALL = 1e-15


def spice_float(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def params(tokens):
    return dict(token.split("=", 1) for token in tokens)


def schematic_forms(path):
    """Copies (m) of each schematic device, by model, source-drain pair, gate and bulk."""
    forms = {}
    with open(path) as handle:
        for line in handle:
            tokens = line.split()
            if not tokens or not tokens[0].upper().startswith("X") or len(tokens) < 6 or "fet" not in tokens[5]:
                continue
            drain, gate, source, bulk, model = tokens[1:6]
            values = {k.lower(): v for k, v in params(t for t in tokens[6:] if "=" in t).items()}
            key = (model, tuple(sorted((drain.lower(), source.lower()))), gate.lower(), bulk.lower())
            forms[key] = int(values.get("m", "1"))
    return forms


def transistors(lines, forms):
    groups = collections.OrderedDict()
    for tokens in lines:
        drain, gate, source, bulk, model = tokens[1:6]
        values = params(tokens[6:])
        pair = tuple(sorted((drain.lower(), source.lower())))
        key = (model, pair, gate.lower(), bulk.lower(), values["w"], values["l"])
        groups.setdefault(key, {"nets": (drain, gate, source, bulk), "params": []})
        groups[key]["params"].append(values)
    dummies = [key for key in groups if key[1][0] == key[1][1] == key[2]]
    for key in dummies:
        junction = {name: sum(spice_float(p.get(name, "0")) for p in groups[key]["params"])
                    for name in ("ad", "as", "pd", "ps")}
        net = key[2]
        host = next((k for k in groups if k not in dummies and k[3] == key[3] and net in k[1]), None)
        if host is None:
            continue
        del groups[key]
        first = groups[host]["params"][0]
        side = ("as", "ps") if groups[host]["nets"][2].lower() == net else ("ad", "pd")
        first[side[0]] = str(spice_float(first.get(side[0], "0")) + junction["ad"] + junction["as"])
        first[side[1]] = str(spice_float(first.get(side[1], "0")) + junction["pd"] + junction["ps"])
    out = []
    for index, (key, group) in enumerate(groups.items()):
        count = len(group["params"])
        total = {name: sum(spice_float(p.get(name, "0")) for p in group["params"])
                 for name in ("ad", "as", "pd", "ps")}
        copies = forms.get(key[:4], 1)
        if count % copies:
            raise ValueError(f"{count} fingers of {key} do not split into {copies} copies")
        fingers = count // copies
        width = spice_float(key[4]) * fingers
        size = f"w={width:.6g} l={key[5]} nf={fingers} m={copies}"
        drain, gate, source, bulk = group["nets"]
        out.append(f"XM{index} {drain} {gate} {source} {bulk} {key[0]} {size} "
                   + " ".join(f"{name}={total[name] / copies:.6g}" for name in ("ad", "as", "pd", "ps")))
    return out


def capacitors(lines):
    groups = collections.Counter(tuple(tokens[1:]) for tokens in lines)
    return [f"XC{index} {' '.join(key)} m={count}" for index, (key, count) in enumerate(groups.items())]


def resistors(lines, ports, used):
    """Series chains, and where each removed inner node goes: the end on its own side."""
    ends = collections.defaultdict(list)
    for index, tokens in enumerate(lines):
        ends[tokens[1]].append(index)
        ends[tokens[2]].append(index)
    inner = {node for node, at in ends.items()
             if len(at) == 2 and node not in ports and used[node] == 0}
    seen = set()
    moved = {}
    out = []
    for index, tokens in enumerate(lines):
        if index in seen:
            continue
        seen.add(index)
        chain = [tokens[1], tokens[2]]
        length = spice_float(params(tokens[5:])["l"])
        for side in (0, 1):
            passed = []
            while chain[side] in inner:
                following = [j for j in ends[chain[side]] if j not in seen]
                if not following:
                    break
                passed.append(chain[side])
                seen.add(following[0])
                step = lines[following[0]]
                chain[side] = step[2] if step[1] == chain[side] else step[1]
                length += spice_float(params(step[5:])["l"])
            for node in passed:
                moved[node] = chain[side]
        out.append(f"XR{len(out)} {chain[0]} {chain[1]} {tokens[3]} {tokens[4]} l={length:.6g}")
    return out, moved


def reduce(lines, forms):
    header = [line for line in lines if line.startswith("*")]
    subckt = next(line for line in lines if line.lower().startswith(".subckt"))
    ports = set(subckt.split()[2:])
    fets, caps, res, couplings = [], [], [], []
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].lower().startswith("."):
            continue
        if tokens[0].startswith("C"):
            couplings.append(tokens)
        elif "fet" in line:
            fets.append(tokens)
        elif "cap_mim" in line:
            caps.append(tokens)
        elif "res_" in line:
            res.append(tokens)
        else:
            raise ValueError(f"unknown line: {line}")

    used = collections.Counter()
    for tokens in fets + caps:
        for net in tokens[1:5]:
            used[net] += 1
    resistor_lines, moved = resistors(res, ports, used)

    def outer(node):
        return moved.get(node, node)

    kept = collections.defaultdict(float)
    grounded = collections.defaultdict(float)
    ground = next((port for port in ports if port.lower() == "vss"), "VSS")
    for tokens in couplings:
        a, b, value = outer(tokens[1]), outer(tokens[2]), spice_float(tokens[3])
        if a == b:
            continue
        if value < SMALL and not ({a.lower(), b.lower()} & KEPT):
            for net in (a, b):
                if net.lower() != ground.lower():
                    grounded[net] += value
        else:
            kept[tuple(sorted((a, b)))] += value
    coupling_lines = [f"C{index} {a} {b} {value:.6g}" for index, ((a, b), value) in enumerate(kept.items())]
    coupling_lines += [f"CG{index} {net} {ground} {value:.6g}" for index, (net, value) in enumerate(grounded.items())]

    body = transistors(fets, forms) + capacitors(caps) + resistor_lines + coupling_lines
    counts = (len(fets) + len(caps) + len(res), len(body) - len(coupling_lines), len(couplings), len(coupling_lines))
    return header + [subckt] + body + [".ends"], counts


def main():
    source, schematic, target = sys.argv[1:4]
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{source}: no subcircuit")
    out, counts = reduce(lines, schematic_forms(schematic))
    with open(target, "w") as handle:
        handle.write(f"* {target}: generated by layout/merge.py from {source}\n")
        handle.write("\n".join(out) + "\n")
    print(f"{source}: {counts[0]} fingers and units into {counts[1]} devices, "
          f"{counts[2]} couplings into {counts[3]} capacitors")


if __name__ == "__main__":
    main()
