from radix.mismatch import MODELS, spice_number

# per-finger sizes that add up when fingers merge
SUMMED = ("w", "ad", "as", "pd", "ps")
OTHER_SIDE = {"w": "w", "ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def _key(words):
    drain, gate, source, body, model = words[1:6]
    parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    if "l" not in parameters or "w" not in parameters:
        raise ValueError(f"unsized device: {' '.join(words)}")
    return (model.lower(), spice_number(parameters["l"]), gate, body, frozenset((drain, source))), parameters


def _line(group):
    words, sums, fingers = group["words"], group["sums"], group["fingers"]
    parameters = group["parameters"]
    text = words[:6] + [f"w={sums['w'] * 1e6:.6g}u", f"l={parameters['l']}", f"ng={fingers}"]
    text += [f"{name}={sums[name] * 1e12:.6g}p" for name in ("ad", "as") if name in sums]
    text += [f"{name}={sums[name] * 1e6:.6g}u" for name in ("pd", "ps") if name in sums]
    text += [f"{key}={value}" for key, value in parameters.items() if key not in SUMMED + ("l", "ng", "m")]
    return " ".join(text)


def merge_fingers(text):
    """Joins the parallel fingers of each drawn MOS device into one instance of ng fingers: same model,
    length, gate and body, and the same pair of drain and source in either order. A finger drawn the
    other way round brings its source area to the drain side and the reverse. Magic writes every
    finger as a device of its own, which the kit's model reads with each finger's own end effects
    (12 % more gate capacitance on a two-finger nmos than the same device with ng = 2)."""
    out, groups = [], {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            groups = {}
        # only drawn devices, which the extraction marks with the kit's pre_layout=0; schematic devices
        # in parallel keep their own mismatch draws
        if not (len(words) > 5 and words[0].lower().startswith("x") and words[5].lower() in MODELS
                and "pre_layout=0" in (word.lower() for word in words[6:])):
            out.append(line)
            continue
        key, parameters = _key(words)
        if key not in groups:
            groups[key] = {"words": words, "parameters": parameters, "sums": {}, "fingers": 0}
            out.append(groups[key])
        group = groups[key]
        swapped = words[1] != group["words"][1]
        for name in SUMMED:
            if name in parameters:
                side = OTHER_SIDE[name] if swapped else name
                group["sums"][side] = group["sums"].get(side, 0.0) + spice_number(parameters[name])
        group["fingers"] += int(spice_number(parameters.get("ng", "1")))
    return "\n".join(line if isinstance(line, str) else _line(line) for line in out) + "\n"


if __name__ == "__main__":
    import sys
    from pathlib import Path

    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m radix.fingers EXTRACTED.spice MERGED.spice")
    Path(sys.argv[2]).write_text(merge_fingers(Path(sys.argv[1]).read_text()))
