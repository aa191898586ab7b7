import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# the kit's ngspice mismatch parameters, beside the corner library that the header loads
CORNER_LIBRARY = "cornerMOSlv.lib"
MISMATCH_LIBRARY = "sg13g2_moslv_mismatch.lib"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass
class Device:
    model: str
    width: float
    length: float
    multiplier: float
    nodes: tuple = ()


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def mismatch_library(header_text):
    """The kit's mismatch parameter file, found beside the MOS corner library that the header loads."""
    hits = re.findall(rf"(?im)^\s*\.lib\s+(\S*{re.escape(CORNER_LIBRARY)})\s", header_text)
    if len(hits) != 1:
        raise ValueError(f"the header loads {CORNER_LIBRARY} {len(hits)} times")
    return Path(hits[0]).parent / MISMATCH_LIBRARY


def threshold_coefficients(text):
    """Threshold mismatch coefficient of each low-voltage MOS model, in V um (sigma times sqrt(W L))."""
    found = {}
    for model in MODELS:
        name = model.replace("sg13_", "sg13g2_") + "_delvto_mm"
        hits = re.findall(rf"(?im)^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", text)
        if len(hits) != 1:
            raise ValueError(f"{name}: {len(hits)} values in the kit's mismatch parameters")
        value = spice_number(hits[0])
        if not 0 < value < 0.1:
            raise ValueError(f"{name} = {value} is not a threshold mismatch coefficient")
        found[model] = value
    return found


def subckt_lines(netlist_text, cell):
    """Instance lines of one subcircuit, continuations joined and comments dropped."""
    lines = []
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        elif inside:
            lines.append(line.split(";")[0])
    return lines


def subckt_devices(netlist_text, cell, names):
    """Model, size and terminals of the named MOS instances of one subcircuit."""
    lines = subckt_lines(netlist_text, cell)
    found = {}
    for name in names:
        hits = [line.split() for line in lines if line.split()[0].lower() == name.lower()]
        if len(hits) != 1:
            raise ValueError(f"{cell}.{name}: {len(hits)} instances")
        words = hits[0]
        model = next((word for word in words[1:] if word.lower() in MODELS), None)
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if model is None or "w" not in parameters or "l" not in parameters or words.index(model) != 5:
            raise ValueError(f"{cell}.{name} is not a sized low-voltage MOS device")
        found[name] = Device(model.lower(), spice_number(parameters["w"]), spice_number(parameters["l"]),
                             spice_number(parameters.get("m", "1")), tuple(word.lower() for word in words[1:5]))
    return found


def device_parts(netlist_text, cell, name, device):
    """Instances of a netlist's subcircuit that make up one device of the schematic: the device itself
    where it keeps its name, else every instance of its model on its gate and body and on its pair of
    drain and source in either order, as an extracted layout holds a device drawn as several in parallel."""
    lines = [line.split() for line in subckt_lines(netlist_text, cell)]
    named = [words[0] for words in lines if words[0].lower() == name.lower()]
    if named:
        return named
    drain, gate, source, body = device.nodes
    parts = [words[0] for words in lines if len(words) > 5 and words[5].lower() == device.model
             and words[2].lower() == gate and words[4].lower() == body
             and {words[1].lower(), words[3].lower()} == {drain, source}]
    if not parts:
        raise ValueError(f"{cell}.{name}: no instance on its terminals {' '.join(device.nodes)}")
    return parts


def threshold_sigma(coefficient, device):
    """Sigma of one instance's threshold shift, as the kit draws it: coefficient / sqrt(m W L in um^2)."""
    area = device.multiplier * device.width * device.length * 1e12
    if not area > 0:
        raise ValueError("device area must be positive")
    return coefficient / math.sqrt(area)


def offset_sensitivities(gm, first_gain, halves):
    """Input-referred offset per volt of threshold shift of each device of a two-stage amplifier.

    halves maps each role (input, load, output, source) to its (p, n) device names. The offset is the
    voltage added to inp - inn, with the input pair as pmos, nmos loads, nmos output devices driven by
    the first-stage outputs and pmos output sources. A higher threshold on the p-side input device
    lowers its current, as a higher inp does, so it counts plus; a weaker p-side load raises firstp and
    counts minus through gm_load / gm_in; a weaker p-side output device raises outp, as a lower firstp
    would, and counts plus through 1 / first_gain; a weaker p-side source lowers outp and counts minus
    through gm_source / (gm_output first_gain)."""
    if not (np.isfinite(first_gain) and first_gain > 1):
        raise ValueError(f"first-stage gain {first_gain} is not a gain")
    values = [gm.get(name) for pair in halves.values() for name in pair]
    if any(value is None or not np.isfinite(value) or value <= 0 for value in values):
        raise ValueError("every device needs a positive transconductance")
    found = {}
    for side, sign in ((0, 1.0), (1, -1.0)):
        device_in = halves["input"][side]
        device_out = halves["output"][side]
        found[device_in] = sign
        found[halves["load"][side]] = -sign * gm[halves["load"][side]] / gm[device_in]
        found[device_out] = sign / first_gain
        found[halves["source"][side]] = -sign * gm[halves["source"][side]] / (gm[device_out] * first_gain)
    return found


def worst_pattern(sensitivity, sigma, count=3.0):
    """Threshold shifts at the most likely point whose input-referred offset is count sigma.

    Each device moves by count * c * sigma^2 / sigma_offset, so every device pushes the offset the same
    way and the shifts, in units of their own sigma, have a norm of exactly count."""
    names = list(sensitivity)
    if set(names) != set(sigma):
        raise ValueError("sensitivities and sigmas name different devices")
    c = np.array([sensitivity[name] for name in names], dtype=float)
    s = np.array([sigma[name] for name in names], dtype=float)
    if not (np.all(np.isfinite(c)) and np.all(np.isfinite(s)) and np.all(s > 0)):
        raise ValueError("sensitivities and sigmas must be finite, sigmas positive")
    sigma_offset = float(np.sqrt(np.sum((c * s) ** 2)))
    if sigma_offset == 0:
        raise ValueError("no device moves the offset")
    shifts = {name: float(count * value * width ** 2 / sigma_offset) for name, value, width in zip(names, c, s)}
    return shifts, sigma_offset


def offset_change(nominal_in, nominal_out, shifted_in, shifted_out, open_loop_gain):
    """Change of an amplifier's input-referred offset between two runs, from its input and output
    differences read at the same instants: in = out / A - offset in closed loop."""
    arrays = [np.asarray(values, dtype=float) for values in (nominal_in, nominal_out, shifted_in, shifted_out)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].size == 0:
        raise ValueError("reads differ in number or are missing")
    if not (all(np.all(np.isfinite(array)) for array in arrays) and np.isfinite(open_loop_gain)
            and open_loop_gain > 1):
        raise ValueError("reads and gain must be finite, the gain above 1")
    change = (arrays[3] - arrays[1]) / open_loop_gain - (arrays[2] - arrays[0])
    return float(np.mean(change)), float(np.ptp(change))


def worst_case(figures):
    """Name and value of the largest of the cases' figures."""
    items = [(name, float(value)) for name, value in dict(figures).items()]
    if not items or not all(np.isfinite(value) for _, value in items):
        raise ValueError("no finite figures to pick from")
    return max(items, key=lambda item: item[1])
