# ============================================================================
# stress.py    Peak MOS terminal voltages from a transient run
# ============================================================================

import re
from pathlib import Path

import numpy as np

from .bitstream import MeasurementError

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
PASSIVE_MODELS = ("cap_cmim", "cparasitic", "rhigh", "rppd", "rsil")


# ----------------------------------------------------------------------------
# ngspice binary raw files
# ----------------------------------------------------------------------------

def read_raw(path):
    """Real vectors of a binary ngspice raw file, by lower-case name."""
    path = Path(path)
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()

    def field(name):
        for line in header:
            if line.startswith(name + ":"):
                return line.split(":", 1)[1].strip()
        raise MeasurementError(f"{path}: no '{name}' in the header")

    if "complex" in field("Flags"):
        raise MeasurementError(f"{path}: complex data")
    try:
        count = int(field("No. Variables"))
        points = int(field("No. Points"))
    except ValueError:
        raise MeasurementError(f"{path}: unreadable counts in the header") from None
    starts = [index for index, line in enumerate(header) if line.startswith("Variables:")]
    if not starts or len(header) < starts[0] + 1 + count:
        raise MeasurementError(f"{path}: the header does not list {count} variables")
    names = [header[starts[0] + 1 + index].split()[1].lower() for index in range(count)]

    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size < count * points:
        raise MeasurementError(f"{path}: {values.size} values, header promises {count * points}")
    values = values[:count * points].reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(*texts):
    """Subcircuits as {name: (ports, [(instance, nets, model)])}, lower case."""
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text.lower()):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise MeasurementError(".ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and words[0].startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                current[2].append((words[0], nodes[:-1], nodes[-1]))
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def flatten(subcircuits, cell, nets, prefix):
    """MOS devices below one instance as (name, model, d, g, s, b) in vector names."""
    if cell not in subcircuits:
        raise MeasurementError(f"no subcircuit {cell}")
    ports, instances = subcircuits[cell]
    if len(ports) != len(nets):
        raise MeasurementError(f"{prefix}: {cell} has {len(ports)} ports, {len(nets)} nets given")
    mapping = dict(zip(ports, nets))

    def net(name):
        return mapping.get(name, f"{prefix}.{name}")

    devices = []
    for instance, nodes, model in instances:
        name = f"{prefix}.{instance}"
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise MeasurementError(f"{name}: {len(nodes)} terminals")
            devices.append((name, model, *map(net, nodes)))
        elif model in subcircuits:
            devices += flatten(subcircuits, model, [net(node) for node in nodes], name)
        elif model not in PASSIVE_MODELS:
            raise MeasurementError(f"{name}: unknown subcircuit {model}")
    return devices


def top_instance(deck_text, name):
    for line in logical_lines(deck_text.lower()):
        words = line.split()
        if words[0] == name:
            nodes = [word for word in words[1:] if "=" not in word]
            return nodes[-1], nodes[:-1]
    raise MeasurementError(f"no instance {name} in the deck")


# ----------------------------------------------------------------------------
# Peaks
# ----------------------------------------------------------------------------

def voltage(vectors, net):
    if net in ("0", "gnd"):
        return 0.0
    key = f"v({net})"
    if key not in vectors:
        raise MeasurementError(f"no vector {key} in the run")
    return vectors[key]


def peak_terminal_voltages(vectors, devices):
    """Largest |VGS|, |VDS| and |VGD| over the run, with the device of each."""
    if not devices:
        raise MeasurementError("no MOS device found")
    peaks = {"vgs": (-1.0, None), "vds": (-1.0, None), "vgd": (-1.0, None)}
    for name, _, drain, gate, source, _ in devices:
        d, g, s = (voltage(vectors, net) for net in (drain, gate, source))
        for key, value in (("vgs", g - s), ("vds", d - s), ("vgd", g - d)):
            peak = float(np.max(np.abs(value)))
            if peak > peaks[key][0]:
                peaks[key] = (peak, name)
    return peaks


def over_supply(peaks, vdd):
    """Largest |VGS|, |VDS| or |VGD| beyond the analog supply, in V."""
    if not vdd or vdd <= 0:
        raise MeasurementError(f"the supply {vdd} V is not a supply")
    return max(value for value, _ in peaks.values()) - vdd
