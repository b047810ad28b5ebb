# =============================================================================
# merge_fingers.py : extracted netlist with parallel MOS fingers merged
# =============================================================================
# Magic writes every finger of a multi-finger device as a device of its own,
# which multiplies the model evaluations of every transient. Fingers that
# share gate, bulk, model, length and finger width and join the same two
# diffusion nets become one device of the summed width with ng fingers, as
# the schematic writes them. Every capacitor and resistor is kept as it is.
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


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError(f"{source}: continuation lines are not read")
    if not any(line[:1] in "Xx" for line in lines):
        raise ValueError(f"{source}: no device found")
    text, fingers, devices, dropped = merge(lines)
    with open(target, "w") as handle:
        handle.writelines(text)
    print(f"{source}: {fingers} MOS fingers into {devices} devices, "
          f"{dropped} fully shorted dummies dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    main(sys.argv[1], sys.argv[2])
