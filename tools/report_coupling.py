#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw_slice_pair import ROOT, joined_lines, read_core, read_pair  # noqa: E402

EXTRACTED = ROOT / "build/extracted/slice_pair.spice"

# Nets of slice_core that swing during the strobe
MOVING = ["CLKS", "strobe_b", "isolate_ref_b", "isolate_hold_b", "strobe_late", "common", "hold_drain",
          "ref_drain", "hold_out", "ref_out", "set", "reset", "CMP"]
# HIN and REF float on about 95 fF each during the strobe, so coupling to a moving net is an offset
# unless both take the same.
FLOATING = ["HIN", "REF"]
EACH_LIMIT = 0.05           # fF, from HIN or REF to any one moving net
TOTAL_LIMIT = 0.2           # fF, from HIN or REF to all of them
# HOLD is joined to HIN through the input switch during reset, and a wire from it must not load
# HIN or REF apart from the switch.
HOLD_LIMIT = 0.05           # fF, from HOLD to the HIN or REF of each slice
# HOLD keeps the sample on 2.1 pF through the whole conversion, so it is held to EACH_LIMIT and
# TOTAL_LIMIT against the select lines and taps as well, which switch between the strobes.
HOLD_MOVING = MOVING + ["VB", "tap", r"F\w+", r"SEL\w+"]
# A strobe kicks HIN and REF by about 0.3 V in common mode, so a difference in their total
# capacitance is an offset that moves with the input level.
BALANCE_LIMIT = 0.5         # fF, between the total capacitance of HIN and REF of a slice
# The two sides of each comparator: their wiring must load them alike, or the difference is an
# offset that the trim has to take up.
SIDES = [("hold_drain", "ref_drain"), ("hold_out", "ref_out"), ("set", "reset")]
SINGLE = ["common"]
SIDE_LIMIT = 0.2            # fF, between the total wiring capacitance of the two sides
# Each isolation gate carries a MOS load of about 18 fF, so that its wiring delays no drawn slice's
# switches behind the schematic slices' while they kick HOLD. CLKS moves against the gate and
# counts twice.
GATES = ["isolate_ref_b", "isolate_hold_b"]
GATE_LIMIT = 13.0           # fF of wiring on each isolation gate
GATE_CLOCK_LIMIT = 2.0      # fF of it from CLKS
JUNCTION = ["ad", "as", "pd", "ps"]


def pair_net(ports, name, net):
    return ports[net] if net in ports else f"x{name.lower()}_{net.lower()}"


def read_couplings(path):
    couplings = {}
    for line in joined_lines(path):
        words = line.split()
        if len(words) == 4 and words[0][0] in "Cc":
            key = frozenset(words[1:3])
            couplings[key] = couplings.get(key, 0.0) + float(words[3]) * 1e15
    return couplings


def read_totals(path):
    """Total wiring capacitance of each net in fF, and the junction area and perimeter on it
    by net and device model."""
    totals, junctions = {}, {}
    for line in joined_lines(path):
        words = line.split()
        if len(words) == 4 and words[0][0] in "Cc":
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + float(words[3]) * 1e15
        elif words and words[0][0] in "Xx":
            values = dict(word.lower().split("=") for word in words if "=" in word)
            if "ad" not in values:
                continue
            model = [word for word in words[1:] if "=" not in word][-1]
            for net, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
                sums = junctions.setdefault((net, model), dict.fromkeys(JUNCTION, 0.0))
                sums[area] += float(values[area])
                sums[perimeter] += float(values[perimeter])
    return totals, junctions


def net_junctions(junctions, net):
    """{model: (area, perimeter)} of the junctions on net."""
    return {model: (sums["ad"] + sums["as"], sums["pd"] + sums["ps"])
            for (owner, model), sums in junctions.items() if owner == net}


def hold_moving(slices, devices):
    """Pair nets that move while HOLD holds the sample, each once."""
    core_nets = dict.fromkeys(net for device in devices for net in device.nets)
    found = {}
    for name, ports in slices.items():
        for net in core_nets:
            if any(re.fullmatch(pattern, net) for pattern in HOLD_MOVING):
                found.setdefault(pair_net(ports, name, net), None)
    return list(found)


def report_balance(path, slices):
    """HIN against REF of each slice: wiring capacitance, and junctions of each model alike."""
    totals, junctions = read_totals(path)
    failed = False
    print(f"\n{'HIN and REF':<16}{'C':>8}{'diff':>8}   junctions (um2, um)")
    for name, ports in slices.items():
        nets = [pair_net(ports, name, net) for net in FLOATING]
        values = [totals.get(net, 0.0) for net in nets]
        sides = [net_junctions(junctions, net) for net in nets]
        for side, (net, value) in enumerate(zip(nets, values)):
            difference = f"{values[1] - values[0]:+8.2f}" if side == 1 else " " * 8
            listed = ", ".join(f"{model.replace('sky130_fd_pr__', '')} {area:.3f} {perimeter:.2f}"
                               for model, (area, perimeter) in sorted(sides[side].items()))
            print(f"{net:<16}{value:8.2f}{difference}   {listed}")
        if abs(values[1] - values[0]) > BALANCE_LIMIT:
            failed = True
            print(f"{nets[0]} and {nets[1]} differ by more than {BALANCE_LIMIT} fF of wiring")
        models = set(sides[0]) | set(sides[1])
        if any(abs(a - b) > 1e-3 for model in models
               for a, b in zip(sides[0].get(model, [0, 0]), sides[1].get(model, [0, 0]))):
            failed = True
            print(f"{nets[0]} and {nets[1]} carry unlike junctions")
    return failed


def report_sides(path, slices):
    totals, junctions = read_totals(path)
    failed = False
    print(f"\ntotal wiring capacitance in fF, junctions in um2 and um")
    print(f"{'net':<16}{'C':>8}{'diff':>8}" + "".join(f"{key:>9}" for key in JUNCTION))
    for name, ports in slices.items():
        for pair in SIDES + [(net,) for net in SINGLE]:
            nets = [pair_net(ports, name, net) for net in pair]
            values = [totals.get(net, 0.0) for net in nets]
            for side, (net, value) in enumerate(zip(nets, values)):
                sums = {key: sum(part[key] for (owner, _), part in junctions.items() if owner == net)
                        for key in JUNCTION}
                difference = f"{values[1] - values[0]:+8.2f}" if side == 1 else " " * 8
                print(f"{net:<16}{value:8.2f}{difference}" + "".join(f"{sums.get(key, 0.0):9.2f}" for key in JUNCTION))
            if len(values) == 2 and abs(values[1] - values[0]) > SIDE_LIMIT:
                failed = True
                print(f"{nets[0]} and {nets[1]} differ by more than {SIDE_LIMIT} fF")
    return failed


def report_gates(path, slices):
    """Wiring of each isolation gate, and the part of it from CLKS."""
    totals, _ = read_totals(path)
    couplings = read_couplings(path)
    failed = False
    print(f"\n{'isolation gate':<20}{'C':>8}{'CLKS':>8}")
    for name, ports in slices.items():
        for net in GATES:
            gate = pair_net(ports, name, net)
            if gate not in totals:
                failed = True
                print(f"{gate} is not in the extracted netlist")
                continue
            clock = couplings.get(frozenset((gate, pair_net(ports, name, "CLKS"))), 0.0)
            print(f"{gate:<20}{totals[gate]:8.2f}{clock:8.2f}")
            if totals[gate] > GATE_LIMIT or clock > GATE_CLOCK_LIMIT:
                failed = True
                print(f"{gate} over the limits ({GATE_LIMIT} fF in all, {GATE_CLOCK_LIMIT} fF from CLKS)")
    return failed


def main():
    parser = argparse.ArgumentParser(description="Coupling of HIN and REF to the nets that move during the strobe")
    parser.add_argument("netlist", nargs="?", default=str(EXTRACTED))
    path = pathlib.Path(parser.parse_args().netlist)
    if not path.is_file():
        sys.exit(f"error: no extracted netlist at {path}, run `signoff extract signoff/slice_pair.toml` first")
    couplings = read_couplings(path)
    if not couplings:
        sys.exit(f"error: {path} holds no coupling capacitors")
    core_ports, devices = read_core()
    slices = read_pair(core_ports)

    # TABLE
    victims = [(kind, pair_net(ports, name, kind), name) for name, ports in slices.items() for kind in FLOATING]
    failed = False
    print(f"coupling in fF from {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    heading = "".join(f"{f'{name}.{kind}':>10}" for kind, _, name in victims)
    print(f"{'net':<16}{heading}" + "".join(f"{f'{name}.diff':>10}" for name in slices))
    table = {}
    for net in MOVING:
        row = [couplings.get(frozenset((victim, pair_net(slices[name], name, net))), 0.0)
               for _, victim, name in victims]
        table[net] = row
        differences = [row[2 * index] - row[2 * index + 1] for index in range(len(slices))]
        print(f"{net:<16}" + "".join(f"{value:10.3f}" for value in row)
              + "".join(f"{value:+10.3f}" for value in differences))
    totals = [sum(row[index] for row in table.values()) for index in range(len(victims))]
    differences = [totals[2 * index] - totals[2 * index + 1] for index in range(len(slices))]
    print(f"{'total':<16}" + "".join(f"{value:10.3f}" for value in totals)
          + "".join(f"{value:+10.3f}" for value in differences))

    # LIMITS ON HIN AND REF
    for index, (kind, _, name) in enumerate(victims):
        over = [net for net in MOVING if table[net][index] > EACH_LIMIT]
        if over or totals[index] > TOTAL_LIMIT:
            failed = True
            print(f"{name}.{kind} over the limits ({EACH_LIMIT} fF each, {TOTAL_LIMIT} fF in all): "
                  + ", ".join(over or ["total"]))

    # HOLD AGAINST HIN AND REF
    print(f"\n{'HOLD to':<16}{heading}")
    row = [couplings.get(frozenset(("HOLD", victim)), 0.0) for _, victim, _ in victims]
    print(f"{'':<16}" + "".join(f"{value:10.3f}" for value in row))
    for (kind, _, name), value in zip(victims, row):
        if value > HOLD_LIMIT:
            failed = True
            print(f"HOLD to {name}.{kind} over the limit ({HOLD_LIMIT} fF)")

    # HOLD AGAINST THE MOVING NETS
    moving = hold_moving(slices, devices)
    values = {net: couplings.get(frozenset(("HOLD", net)), 0.0) for net in moving}
    largest = sorted(values, key=values.get, reverse=True)[:8]
    print(f"\nHOLD to the {len(moving)} moving nets: " + ", ".join(f"{net} {values[net]:.3f}" for net in largest)
          + f", total {sum(values.values()):.3f}")
    over = [net for net in moving if values[net] > EACH_LIMIT]
    if over or sum(values.values()) > TOTAL_LIMIT:
        failed = True
        print(f"HOLD over the limits ({EACH_LIMIT} fF each, {TOTAL_LIMIT} fF in all): " + ", ".join(over or ["total"]))

    # BALANCE OF HIN AND REF
    failed |= report_balance(path, slices)

    # BALANCE OF THE TWO SIDES
    failed |= report_sides(path, slices)

    # ISOLATION GATES
    failed |= report_gates(path, slices)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
