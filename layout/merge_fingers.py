# =============================================================================
# merge_fingers.py : extracted netlist with fingers and segments merged
# =============================================================================
# Magic writes every finger of a multi-finger device as a device of its own,
# which multiplies the model evaluations of every transient. Fingers that
# share gate, bulk, model, length and finger width and join the same two
# diffusion nets become one device of the summed width with ng fingers, as
# the schematic writes them.
#
# A long rppd is drawn as series segments, whose inner nodes cost Newton
# iterations at every operating point. Segments of one width and substrate
# joined by nodes that touch nothing but the two segments and capacitors
# become one rppd of the summed length. The two contact heads of every inner
# joint (about 0.27 um of body each pair) are left out, since signoff holds
# the joined length to the schematic's within 1%. Each capacitor on an inner
# node is shared between the two ends of its resistor by the node's place
# along it; a share that would join an end to itself is dropped.
#
#   python3 layout/merge_fingers.py build/extracted/CELL.spice OUT.spice

import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SUMMED = ("w", "as", "ad", "ps", "pd")


def number(text):
    """A SPICE number with an optional scale suffix."""
    lower = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * SCALE[suffix]
    return float(lower)


def device(line):
    """Name, nodes d g s b, model and parameters of one MOS line, or None."""
    words = line.split()
    models = [i for i, word in enumerate(words) if word in MOS]
    if not models:
        return None
    if models[0] != 5:
        raise ValueError(f"MOS line without four nodes: {line.strip()}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"MOS parameter without a value: {line.strip()}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"MOS line without {key}: {line.strip()}")
    return words[0], words[1:5], words[5], params


def merge(lines):
    """Return the netlist lines with parallel fingers merged, and the counts."""
    out, groups, order = [], {}, []
    dropped = 0
    for line in lines:
        parsed = device(line) if line[:1] in "Xx" else None
        if parsed is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parsed
        if drain == gate == source == bulk:
            dropped += 1
            continue
        fingers = int(params.get("ng", "1"))
        finger_width = round(number(params["w"]) / fingers, 12)
        key = (model, params["l"], finger_width, gate, bulk) + tuple(sorted((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                           "values": dict.fromkeys(SUMMED, 0.0),
                           "rest": {k: v for k, v in params.items() if k not in SUMMED + ("ng",)}}
            order.append(key)
            out.append(key)
        group = groups[key]
        values = {k: number(params.get(k, "0")) for k in SUMMED}
        if drain != group["drain"]:
            values["as"], values["ad"] = values["ad"], values["as"]
            values["ps"], values["pd"] = values["pd"], values["ps"]
        group["fingers"] += fingers
        for k in SUMMED:
            group["values"][k] += values[k]

    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        model, _, _, gate, bulk = item[:5]
        group = groups[item]
        values = group["values"]
        words = [group["name"], group["drain"], gate, group["source"], bulk, model,
                 f"w={values['w'] * 1e6:.6g}u", f"l={group['rest']['l']}", f"ng={group['fingers']}"]
        for k in ("as", "ad"):
            words.append(f"{k}={values[k] * 1e12:.6g}p")
        for k in ("ps", "pd"):
            words.append(f"{k}={values[k] * 1e6:.6g}u")
        words += [f"{k}={v}" for k, v in group["rest"].items() if k != "l"]
        text.append(" ".join(words) + "\n")
    fingers = sum(groups[k]["fingers"] for k in order)
    return text, fingers, len(order), dropped


def resistor(line):
    """Name, two ends, substrate, length and the rest of an rppd line, or None."""
    words = line.split()
    if len(words) < 5 or words[4] != "rppd" or line[:1] not in "Xx":
        return None
    params = dict(word.split("=", 1) for word in words[5:])
    if "l" not in params or "w" not in params:
        raise ValueError(f"rppd line without l or w: {line.strip()}")
    return words[0], words[1], words[2], words[3], params


def merge_series(lines):
    """Return the lines with series rppd segments merged, and the segment count."""
    ports = set()
    for line in lines:
        if line.lower().startswith(".subckt"):
            ports.update(line.split()[2:])
    segments = {}
    touches = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        parsed = resistor(line)
        if parsed:
            name, one, two, substrate, params = parsed
            segments[index] = parsed
            nodes = (one, two)
        elif words[0][0] in "Cc":
            continue
        else:
            nodes = [w for w in words[1:] if "=" not in w]
        for node in nodes:
            touches.setdefault(node, []).append(index)

    def inner(node):
        users = touches.get(node, [])
        if node in ports or len(users) != 2 or not all(u in segments for u in users):
            return False
        first, second = (segments[u] for u in users)
        return (first[3] == second[3] and first[4]["w"] == second[4]["w"]
                and first[4].get("b", "0") == second[4].get("b", "0") == "0")

    chains, seen = [], set()
    for index, (name, one, two, substrate, params) in segments.items():
        if index in seen or (inner(one) and inner(two)):
            continue
        end = two if inner(two) else one
        start = one if end == two else two
        chain, node, current = [index], end, index
        seen.add(index)
        while inner(node):
            current = [u for u in touches[node] if u != current][0]
            seen.add(current)
            chain.append(current)
            _, a, b, _, _ = segments[current]
            node = b if a == node else a
        chains.append((start, node, chain))

    weights = {}
    out = list(lines)
    merged = 0
    for start, end, chain in chains:
        if len(chain) == 1:
            continue
        lengths = [number(segments[i][4]["l"]) for i in chain]
        total = sum(lengths)
        node, run = start, 0.0
        for i, length in zip(chain[:-1], lengths):
            _, a, b, _, _ = segments[i]
            node = b if a == node else a
            run += length
            weights[node] = ((start, 1 - run / total), (end, run / total))
        name, _, _, substrate, params = segments[chain[0]]
        rest = " ".join(f"{k}={v}" for k, v in params.items() if k != "l")
        out[chain[0]] = f"{name} {start} {end} {substrate} rppd l={total * 1e6:.6g}u {rest}\n"
        for i in chain[1:]:
            out[i] = None
        merged += len(chain)

    text = []
    for line in out:
        if line is None:
            continue
        words = line.split()
        if words and words[0][0] in "Cc" and (words[1] in weights or words[2] in weights):
            sides = [weights.get(words[1], ((words[1], 1.0),)), weights.get(words[2], ((words[2], 1.0),))]
            value = number(words[3])
            part = 0
            for a, wa in sides[0]:
                for b, wb in sides[1]:
                    if a != b and wa * wb > 0:
                        text.append(f"{words[0]}_{part} {a} {b} {value * wa * wb:.6g}\n")
                        part += 1
            continue
        text.append(line)
    return text, merged


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError(f"{source}: continuation lines are not read")
    if not any(line[:1] in "Xx" for line in lines):
        raise ValueError(f"{source}: no device found")
    text, fingers, devices, dropped = merge(lines)
    text, segments = merge_series(text)
    with open(target, "w") as handle:
        handle.writelines(text)
    print(f"{source}: {fingers} MOS fingers into {devices} devices, "
          f"{dropped} fully shorted dummies dropped, {segments} rppd segments joined")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    main(sys.argv[1], sys.argv[2])
