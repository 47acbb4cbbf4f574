import os
import re

GEOMETRY = ("ad", "as", "pd", "ps")
KIT_DEVICE = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)


class NetlistError(Exception):
    pass


def logical_lines(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _device(line):
    """(name, nets, model, parameters) of a kit MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x"):
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or not KIT_DEVICE.match(positional[4]):
        return None
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    return words[0], positional[:4], positional[4], parameters


def merge_parallel(text, subcircuit):
    """text with the parallel MOS units inside subcircuit merged; returns (text, units before, devices after).

    Magic writes every unit of a drawn multi-unit device as a device of its own. Units that share
    all four nets, model, width and length become one device of m units with mult = m, as the
    schematic writes them, so that one mismatch draw stands for the units' average. Junction area
    and perimeter are the group's mean, so that m units carry the group's total. Nets and their
    capacitors stay as extracted.
    """
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt"
                  and line.split()[1].lower() == subcircuit.lower()), None)
    if start is None:
        raise NetlistError(f"no subcircuit {subcircuit}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise NetlistError(f"subcircuit {subcircuit} has no .ends")

    groups, order, others = {}, [], []
    units = 0
    for line in lines[start + 1:end]:
        device = _device(line)
        if device is None:
            others.append(line)
            continue
        name, nets, model, parameters = device
        if "m" in parameters or "mult" in parameters:
            raise NetlistError(f"{name} in {subcircuit} already has m or mult")
        try:
            geometry = {key: float(parameters[key]) for key in GEOMETRY if key in parameters}
        except ValueError as error:
            raise NetlistError(f"{name}: unreadable junction geometry") from error
        rest = tuple(sorted((key, value) for key, value in parameters.items() if key not in GEOMETRY))
        key = (tuple(net.lower() for net in nets), model.lower(), rest, tuple(sorted(geometry)))
        if key not in groups:
            groups[key] = {"name": name, "nets": nets, "model": model, "rest": rest, "geometry": []}
            order.append(key)
        groups[key]["geometry"].append(geometry)
        units += 1

    merged = []
    for key in order:
        group = groups[key]
        count = len(group["geometry"])
        words = [group["name"], *group["nets"], group["model"]]
        words += [f"{key}={value}" for key, value in group["rest"]]
        for name in GEOMETRY:
            if name in group["geometry"][0]:
                mean = sum(entry[name] for entry in group["geometry"]) / count
                words.append(f"{name}={mean:.6g}")
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        merged.append(" ".join(words))

    result = lines[:start + 1] + others + merged + lines[end:]
    return "\n".join(result) + "\n", units, len(merged)


def write_merged(netlist, folder, subcircuit):
    """merge_parallel on the netlist file, written as merged.spice in folder; returns (path, units, devices)."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise NetlistError(f"cannot read {netlist}: {error}") from None
    text, units, devices = merge_parallel(text, subcircuit)
    path = os.path.join(os.path.abspath(folder), "merged.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path, units, devices
