# Active area estimate from the netlist

import os
import re
import sys

# Layout factor over W L a device type: contacts, diffusion ends, wells and
# spacing for MOS; plate enclosure for cap_cmim; heads and spacing for rppd
MOS_FACTOR = 10.0
CMIM_FACTOR = 1.3
RPPD_FACTOR = 1.5

# npn13G2 footprint with its collector and base contacts (assumed): 20 um^2
# for one emitter and 6 um^2 for each more
NPN_BASE_M2 = 20e-12
NPN_EMITTER_M2 = 6e-12

# Coil: a 1 nH centre-tapped octagon of about 230 um outer size with its
# keep-out (assumed, the kit has no inductor)
COIL_M2 = 0.23e-3 * 0.23e-3

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)",
                         text.strip())
    if not match:
        raise ValueError(f"area: cannot read the number {text!r}")
    value = float(match.group(1))
    unit = match.group(2).lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if unit.startswith(suffix):
            return value * SUFFIX[suffix]
    return value


def read_lines(path, seen=None):
    """Netlist lines with continuations joined, following .include."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    with open(path) as handle:
        raw = handle.read().splitlines()
    lines = []
    for line in raw:
        line = line.split("$")[0].rstrip() if " $" in line else line.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    result = []
    for line in lines:
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            result += read_lines(os.path.join(os.path.dirname(path), target), seen)
        else:
            result.append(line)
    return result


def parse(paths):
    """Subcircuits: name -> (default parameters, list of (model,
    parameters) of its X lines)."""
    circuits = {}
    current = None
    for path in paths:
        for line in read_lines(path):
            fields = line.split()
            word = fields[0].lower()
            if word == ".subckt":
                current = fields[1]
                defaults = dict(f.split("=", 1) for f in fields[2:] if "=" in f)
                circuits[current] = (defaults, [])
            elif word == ".ends":
                current = None
            elif current is not None and word.startswith("x"):
                names = [f for f in fields[1:] if "=" not in f]
                values = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
                circuits[current][1].append((names[-1], values))
    return circuits


def resolve(values, scope):
    """Replace {name} by the subcircuit parameter it names."""
    result = {}
    for key, text in values.items():
        match = re.fullmatch(r"\{\s*(\w+)\s*\}", text)
        if match:
            if match.group(1) not in scope:
                raise ValueError(f"area: parameter {match.group(1)} not defined")
            text = scope[match.group(1)]
        result[key] = text
    return result


def lef_sizes(path=None):
    """Standard-cell footprints (m^2) from the kit's LEF."""
    if path is None:
        root = os.environ.get("PDK_ROOT", "")
        path = os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                            "lef", "sg13g2_stdcell.lef")
    sizes = {}
    name = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0] == "MACRO":
                name = fields[1]
            elif name and len(fields) >= 4 and fields[0] == "SIZE":
                sizes[name] = float(fields[1]) * float(fields[3]) * 1e-12
                name = None
    return sizes


def device_area(model, values, cells):
    """W L times the type's factor; fixed footprints for npn and cells."""
    low = model.lower()
    if low in MOS:
        return number(values["w"]) * number(values["l"]) * MOS_FACTOR
    if low == "cap_cmim":
        return number(values["w"]) * number(values["l"]) * CMIM_FACTOR
    if low == "rppd":
        return number(values["w"]) * number(values["l"]) * RPPD_FACTOR
    if low.startswith("npn13g2"):
        emitters = number(values.get("Nx", values.get("nx", "1")))
        return NPN_BASE_M2 + NPN_EMITTER_M2 * (emitters - 1)
    if low == "cparasitic":
        # wire loads take no area of their own
        return 0.0
    if model in cells:
        return cells[model]
    raise ValueError(f"area: no footprint for the device model {model}")


def circuit_area(circuits, name, cells, memo, overrides=None):
    defaults, rows = circuits[name]
    scope = dict(defaults)
    scope.update({k: v for k, v in (overrides or {}).items() if k in defaults})
    key = (name, tuple(sorted(scope.items())))
    if key in memo:
        return memo[key]
    total = 0.0
    for model, values in rows:
        if model in circuits:
            total += circuit_area(circuits, model, cells, memo,
                                  resolve(values, scope))
        else:
            total += device_area(model, resolve(values, scope), cells)
    memo[key] = total
    return total


def estimate(netlist, lef=None):
    """Area (m^2) of every top-level subcircuit (one no other instantiates),
    plus the coil; also the loop filter's share. netlist is a file or a
    folder of .spice files."""
    if os.path.isdir(netlist):
        paths = sorted(os.path.join(netlist, f) for f in os.listdir(netlist)
                       if f.endswith(".spice"))
    else:
        paths = [netlist]
    # Take kit standard cells from the LEF, never from their netlists
    circuits = {name: body for name, body in parse(paths).items()
                if not name.lower().startswith("sg13g2_")}
    if not circuits:
        raise ValueError(f"area: no subcircuit in {netlist}")
    used = {model for _, rows in circuits.values() for model, _ in rows}
    tops = [name for name in circuits if name not in used]
    needed = {model for _, rows in circuits.values() for model, _ in rows
              if model not in circuits and model.lower().startswith("sg13g2_")}
    cells = lef_sizes(lef) if needed else {}
    memo = {}
    devices = sum(circuit_area(circuits, top, cells, memo) for top in tops)
    blocks = {name: circuit_area(circuits, name, cells, memo) for name in circuits}
    return {"total_m2": devices + COIL_M2, "devices_m2": devices,
            "coil_m2": COIL_M2, "lpf_m2": blocks.get("lpf", 0.0),
            "blocks_m2": blocks, "tops": tops}


if __name__ == "__main__":
    result = estimate(sys.argv[1] if len(sys.argv) > 1 else "blocks")
    for name, value in sorted(result["blocks_m2"].items(), key=lambda kv: -kv[1]):
        print(f"{name}: {value * 1e12:.0f} um^2")
    print(f"tops: {' '.join(result['tops'])}")
    print(f"area_mm2 = {result['total_m2'] * 1e6:.4f}")
