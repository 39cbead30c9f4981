# ============================================================================
# devices.py    MOS sizes against the kit model's valid range
# ============================================================================

import re
from pathlib import Path

from .bitstream import MeasurementError

MOS_MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
MICRON = 1e-6


# ----------------------------------------------------------------------------
# Kit header
# ----------------------------------------------------------------------------

# The header of cornerMOShv.lib states the range as
#   Valid range for model:   L = (0.45 - 10)um   nmos
#                            L = (0.40 - 10)um   pmos
#                            W = (0.30 - 10)um
# where a line without a device type holds for both.
RANGE_LINE = re.compile(r"^\*.*?\b([LW])\s*=\s*\(\s*([\d.]+)\s*-\s*([\d.]+)\s*\)\s*um\s*(nmos|pmos)?\s*$",
                        re.IGNORECASE)


def kit_range(path):
    """{'nmos': {'l': (low, high), 'w': (low, high)}, 'pmos': ...} in um."""
    path = Path(path)
    lines = path.read_text(errors="replace").splitlines()
    start = next((index for index, line in enumerate(lines) if "Valid range for model" in line), None)
    if start is None:
        raise MeasurementError(f"{path}: no 'Valid range for model' in the header")

    ranges = {"nmos": {}, "pmos": {}}
    for line in lines[start:start + 6]:
        match = RANGE_LINE.match(line.replace("Valid range for model:", ""))
        if not match:
            continue
        name, low, high, kind = match.groups()
        for device in ([kind.lower()] if kind else ["nmos", "pmos"]):
            ranges[device][name.lower()] = (float(low), float(high))
    for device, limits in ranges.items():
        if set(limits) != {"l", "w"}:
            raise MeasurementError(f"{path}: the valid range gives no W and L for {device}")
    return ranges


# ----------------------------------------------------------------------------
# Netlist devices
# ----------------------------------------------------------------------------

def value(text, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([munp]?)", text.lower())
    if not match:
        raise MeasurementError(f"{where}: unreadable size '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def mos_devices(path):
    """(line, instance, type, W a finger in um, L in um) of every MOS of a netlist."""
    path = Path(path)
    statements = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1][1] += " " + line[1:]
        else:
            statements.append([number, line])

    devices = []
    for number, line in statements:
        words = line.lower().split()
        models = [word for word in words if word in MOS_MODELS]
        if not models:
            continue
        where = f"{path}:{number}"
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        for name in ("w", "l"):
            if name not in parameters:
                raise MeasurementError(f"{where}: {words[0]} has no {name}")
        fingers = parameters.get("ng", "1")
        if not fingers.isdigit() or int(fingers) < 1:
            raise MeasurementError(f"{where}: unreadable finger count '{fingers}'")
        width = value(parameters["w"], where) / int(fingers) / MICRON
        length = value(parameters["l"], where) / MICRON
        devices.append((number, words[0], MOS_MODELS[models[0]], width, length))
    return devices


def out_of_range(path, ranges):
    """One message for each MOS of a netlist outside the kit's range."""
    misses = []
    for number, instance, kind, width, length in mos_devices(path):
        for name, size in (("W a finger", width), ("L", length)):
            low, high = ranges[kind][name[0].lower()]
            if not low - 1e-9 <= size <= high + 1e-9:
                misses.append(f"{path}:{number}: {instance} ({kind}) {name} {size:.4g} um "
                              f"outside {low:g} to {high:g} um")
    return misses
