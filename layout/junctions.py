import argparse
import collections
import re


def cards(path):
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6}
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2)[:1], 1.0)


def schematic(path, top):
    """Flat MOSFETs of the top cell as (subcircuit, device, d, g, s, b, model) with flat net names."""
    subcircuits, stack = {}, []
    for line in cards(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            stack.append(words[1])
            subcircuits[words[1]] = (words[2:], [])
        elif words[0].lower() == ".ends":
            stack.pop()
        elif stack:
            subcircuits[stack[-1]][1].append(words)

    devices = []

    def walk(cell, nets, prefix):
        ports, body = subcircuits[cell]
        local = dict(zip(ports, nets))
        for words in body:
            pins = [w for w in words[1:] if "=" not in w]
            name = words[0]
            if pins[-1] in subcircuits:
                inner = [local.get(n, prefix + n) for n in pins[:-1]]
                walk(pins[-1], inner, prefix + name + "_")
            elif "fet" in pins[-1]:
                d, g, s, b = (local.get(n, prefix + n) for n in pins[:4])
                devices.append((cell, name, d, g, s, b, pins[-1]))

    walk(top, subcircuits[top][0], "")
    return devices


def extracted(path):
    devices = []
    for line in cards(path):
        words = line.split()
        if not words[0].upper().startswith("X") or "fet" not in line:
            continue
        pins = [w for w in words[1:] if "=" not in w]
        values = parameters(words)
        devices.append((pins[0], pins[1], pins[2], pins[3], pins[4],
                        {k: number(values[k]) for k in ("ad", "as", "pd", "ps", "w")}))
    return devices


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", default="cells/dll_vcdl.spice")
    parser.add_argument("--extracted", default="build/extracted/dll_vcdl.spice")
    parser.add_argument("--top", default="dll_vcdl")
    args = parser.parse_args()

    layout = extracted(args.extracted)
    sums = collections.defaultdict(set)
    for cell, name, d, g, s, b, model in schematic(args.schematic, args.top):
        total = dict(ad=0.0, pd=0.0, as_=0.0, ps=0.0, w=0.0, fingers=0)
        for ld, lg, ls, lb, lmodel, values in layout:
            if lmodel != model or lg != g or lb != b or {ld, ls} != {d, s}:
                continue
            drain_first = ld == d
            total["ad"] += values["ad"] if drain_first else values["as"]
            total["pd"] += values["pd"] if drain_first else values["ps"]
            total["as_"] += values["as"] if drain_first else values["ad"]
            total["ps"] += values["ps"] if drain_first else values["pd"]
            total["w"] += values["w"]
            total["fingers"] += 1
        key = tuple(round(total[k], 3) for k in ("w", "fingers", "ad", "as_", "pd", "ps"))
        sums[(cell, name)].add(key)

    print(f"{'cell':16} {'device':6} {'w':>6} {'nf':>3} {'ad':>7} {'as':>7} {'pd':>7} {'ps':>7}")
    for (cell, name), keys in sums.items():
        for w, fingers, ad, as_, pd, ps in sorted(keys):
            flag = "" if len(keys) == 1 else "  differs between instances"
            print(f"{cell:16} {name:6} {w:6.2f} {fingers:3d} {ad:7.3f} {as_:7.3f} {pd:7.2f} {ps:7.2f}{flag}")


if __name__ == "__main__":
    main()
