#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

SHIM_WORD = 32
DIGITAL = "ctrl_d_"
SPARE = "ctrl_d_spare"

# EXPECTED LAYOUT
# Bit names in SPICE vector order (most significant bit of each port first).
# None marks a bit that is tied to zero in the wrapper.


def expected_ports():
    inputs = ["CLK", "RST_N", "TEST"] + [f"CMP{k}" for k in range(22, -1, -1)]
    word0 = (["TRACK_L", "CAL_L", "SELC_L", "SELK_L"]
             + [f"SEL_L{i}" for i in range(15, -1, -1)]
             + ["EN_L", "TRIM_SAT", "VALID", "CAL_DONE"]
             + [f"DOUT{i}" for i in range(7, -1, -1)])
    outputs = [("out0", word0)]
    for word in range(1, 7):
        bits = [None] * 4
        for slot in (3, 2, 1, 0):
            comparator = 4 * (word - 1) + slot
            if comparator < 23:
                bits += [f"TR{comparator}_{b}" for b in range(6, -1, -1)]
            else:
                bits += [None] * 7
        outputs.append((f"out{word}", bits))
    return [("in_bits", inputs)], outputs


# GENERATED PORTS


def read_generated(obj_dir, name):
    path = obj_dir / name
    if not path.is_file():
        raise SystemExit(f"check_cosim_ports: {path} not found (run make cosim)")
    ports = []
    for match in re.finditer(r"VL_DATA\(\s*\w*\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)",
                             path.read_text()):
        port, msb, lsb = match.group(1), int(match.group(2)), int(match.group(3))
        ports.append((port, msb - lsb + 1))
    return ports


# SPICE INCLUDE


def read_netlist(path):
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise SystemExit(f"check_cosim_ports: {path} starts with a continuation")
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    return lines


def parse_instance(line):
    """Split an XSPICE instance into its name, vector ports and model."""
    tokens = re.findall(r"\[|\]|[^\s\[\]]+", line)
    name, ports, index = tokens[0], [], 1
    while index < len(tokens) and tokens[index] == "[":
        end = tokens.index("]", index)
        ports.append(tokens[index + 1:end])
        index = end + 1
    rest = tokens[index:]
    return name, ports, rest[-1] if rest else None


def main():
    parser = argparse.ArgumentParser(
        description="Compare the d_cosim instance of a SPICE include with the ports of a vlnggen build.")
    parser.add_argument("obj_dir", type=Path, help="vlnggen *_obj_dir folder")
    parser.add_argument("include", type=Path, help="SPICE include holding the d_cosim instance")
    args = parser.parse_args()

    errors = []
    want_in, want_out = expected_ports()

    # Ports as built by Verilator
    got_in = read_generated(args.obj_dir, "inputs.h")
    got_out = read_generated(args.obj_dir, "outputs.h")
    got_inout = read_generated(args.obj_dir, "inouts.h")
    for kind, got, want in (("input", got_in, want_in), ("output", got_out, want_out)):
        want_list = [(name, len(bits)) for name, bits in want]
        if got != want_list:
            errors.append(f"{kind} ports of the library are {got}, expected {want_list}")
        for name, width in got:
            if width > SHIM_WORD:
                errors.append(f"{kind} port {name} is {width} bits, the shim handles {SHIM_WORD}")
    if got_inout:
        errors.append(f"library has inout ports {got_inout}, expected none")

    # d_cosim instance in the include
    lines = read_netlist(args.include)
    models = {}
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".model" and len(fields) >= 3:
            models[fields[1].lower()] = fields[2].lower()
    instances = [parse_instance(line) for line in lines if line[0].lower() == "a"]
    cosim = [inst for inst in instances if models.get((inst[2] or "").lower()) == "d_cosim"]
    if len(cosim) != 1:
        errors.append(f"{args.include}: expected one d_cosim instance, found {len(cosim)}")
    else:
        name, ports, _ = cosim[0]
        if len(ports) != 2:
            errors.append(f"{name}: expected an input and an output vector, found {len(ports)} vectors")
        else:
            for kind, nodes, want in (("input", ports[0], want_in), ("output", ports[1], want_out)):
                bits = [bit for _, port_bits in want for bit in port_bits]
                if len(nodes) != len(bits):
                    errors.append(f"{name}: {kind} vector has {len(nodes)} elements, "
                                  f"the library has {len(bits)}")
                    continue
                for index, (node, bit) in enumerate(zip(nodes, bits)):
                    if bit is None:
                        if not node.startswith(SPARE):
                            errors.append(f"{name}: {kind} element {index} is {node}, "
                                          f"expected a {SPARE} net for a zero bit")
                    elif node != DIGITAL + bit:
                        errors.append(f"{name}: {kind} element {index} is {node}, "
                                      f"expected {DIGITAL}{bit}")

    # Bridges between the digital nodes and the analog nets
    bridged = {}  # digital node to analog net
    for name, ports, model in instances:
        kind = models.get((model or "").lower())
        if kind in ("adc_bridge", "dac_bridge") and len(ports) == 2:
            if len(ports[0]) != len(ports[1]):
                errors.append(f"{name}: bridge vectors differ in length")
            if kind == "adc_bridge":
                bridged.update(zip(ports[1], ports[0]))
            else:
                bridged.update(zip(ports[0], ports[1]))
    resistors = {}
    for line in lines:
        fields = line.split()
        if fields[0][0].lower() == "r" and len(fields) >= 4:
            resistors[fields[1]] = fields[2]
    for bit in [b for _, port_bits in want_in for b in port_bits]:
        if bridged.get(DIGITAL + bit) != bit:
            errors.append(f"input {DIGITAL}{bit} is not bridged from analog net {bit}")
    for bit in [b for _, port_bits in want_out for b in port_bits if b]:
        driver = bridged.get(DIGITAL + bit)
        if driver is None or resistors.get(driver) != bit:
            errors.append(f"output {DIGITAL}{bit} does not reach analog net {bit} "
                          "through a bridge and resistor")

    if errors:
        for error in errors:
            print(f"check_cosim_ports: {error}", file=sys.stderr)
        print(f"check_cosim_ports: FAILED with {len(errors)} difference(s)", file=sys.stderr)
        return 1
    inputs = sum(len(bits) for _, bits in want_in)
    outputs = sum(len(bits) for _, bits in want_out)
    print(f"check_cosim_ports: {args.include} matches {args.obj_dir} "
          f"({inputs} inputs, {outputs} outputs)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
