#!/usr/bin/env python3

import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
sys.path.insert(0, ROOT)

import slice_pair  # noqa: E402

SLICES = 23
SLICE_RUNS = 3       # ngspice runs side by side, each sourcing a share of the slice decks
DRAWN = {11: "a", 12: "b"}      # the drawn pair's comparators A and B
SLICE_WRAPPER = os.path.join(ROOT, "analog", "slice.spice")
LEVEL_MID = 1.1
LEVEL_LOW = 0.7
LEVEL_HIGH = 1.5
PARK = 1.1           # unused tap inputs
TAP_RESISTANCE = "64k"  # Thevenin resistance of the ladder at mid-string
TRIP = 0.8           # CMP threshold in V, below the lowest supply's half rail
# The controller reads CMP 500 ns after the strobe. At ss_cold a slice took up to 122 ns
# to set CMP, and a read at 115 ns after the strobe took that slice's slow ones for zeros, 10 mV of
# false offset; the bench reads at twice that. A strobe's transient stops as soon as the latch has
# taken its decision (DECIDED), and CMP is read where it stopped: the decision is then the one that
# a read at 250 ns gives, as its latch no longer turns.
STROBE_TRAN = "tran 2n 250n 0 2n"
DECIDED = 0.75       # of the supply: the latch output and the set or reset input that drove it
HOLD_READ = "4.5n"   # after the sampling switch opens, before the strobe
# Steps of 2 ns take a quarter fewer iterations than 1 ns and gave the same thresholds at ss_cold;
# at ff_hot both stay within about 0.2 mV of a run with 0.25 ns and reltol=1e-5. A 5 ns limit put
# them 1 to 2 mV off there.
TRAN = "tran 2n 255n 0 2n"
BOLTZMANN = 1.380649e-23
ISOLATION_CAPACITANCE = 92e-15  # HIN and REF, each sampled again at every strobe

# RESULT FIELDS, in the order the deck echoes them
FIELDS = ["raw", "low0", "mid0", "high0", "low127", "mid127", "high127",
          "code", "trim_mid", "trim_low", "trim_high", "errors"]
# The trim's ends at 0.7 V and 1.5 V give only the plan's check of the trim step over the range,
# which follows the devices' bias rather than their mismatch, so they are taken on three slices.
# The model takes every comparator's step at 1.1 V.
ENDS_SLICES = (0, 10, 22)


def fail(message):
    print(f"slice_blocks: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing " + ", ".join(missing))
    return [os.environ[name] for name in names]


# HEADERS

def header_values(header):
    """Supply, temperature and references as the header sets them."""
    text = pathlib.Path(header).read_text()
    patterns = {"vdd": r"^\s*\.param\s+vdd\s*=\s*(\S+)", "temp": r"^\s*\.temp\s+(\S+)",
                "vrefp": r"^\s*\.param\s+vrefp\s*=\s*(\S+)", "vrefn": r"^\s*\.param\s+vrefn\s*=\s*(\S+)"}
    values = {}
    for name, pattern in patterns.items():
        found = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        try:
            values[name] = float(found.group(1))
        except (AttributeError, ValueError):
            fail(f"no {name} in {header}")
    return values


def has_mismatch(header):
    """False only where the header switches the kit's mismatch off."""
    found = re.search(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", pathlib.Path(header).read_text(),
                      re.IGNORECASE | re.MULTILINE)
    return not found or float(found.group(1)) != 0


def seeded_headers(header, workdir):
    """Write one header copy per slice, each with its own mismatch seed.

    The slices run as separate circuits in one ngspice run. One circuit holding
    all 23 takes about 150 s to expand and 17 s per strobe, against 0.2 s per
    strobe for a slice on its own. A second .option seed after the header does
    not reseed, so the header's seed is replaced by seed * 1000 + slice + 1.
    """
    base_dir = os.path.dirname(os.path.abspath(header))
    with open(header) as handle:
        text = handle.read()

    def absolute(match):
        keyword, quote, path, rest = match.groups()
        if not os.path.isabs(path):
            path = os.path.normpath(os.path.join(base_dir, path))
        return f"{keyword}{quote}{path}{quote}{rest}"

    text = re.sub(r"^(\s*\.(?:include|inc|lib)\s+)(['\"]?)([^'\"\s]+)\2(.*)$", absolute,
                  text, flags=re.IGNORECASE | re.MULTILINE)
    seed_line = re.compile(r"^(\s*\.options?\b.*?\bseed\s*=\s*)(\d+)", re.IGNORECASE | re.MULTILINE)
    found = seed_line.search(text)
    base_seed = int(found.group(2)) if found else 1

    paths = []
    for index in range(SLICES):
        seed = base_seed * 1000 + index + 1
        if found:
            body = seed_line.sub(lambda match: f"{match.group(1)}{seed}", text)
        else:
            body = f".option seed={seed}\n" + text
        path = os.path.join(workdir, f"header_{index:02d}.spice")
        with open(path, "w") as handle:
            handle.write(body)
        paths.append(path)
    return paths


def write_spiceinit(folder):
    # hsa and no model check, as in signoff's own runs, cut the kit's subcircuit expansion
    pathlib.Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


def run_ngspice(folder, name):
    """Run folder/name.sp in batch; returns its output, and fails on a non-zero exit."""
    log_path = pathlib.Path(folder, f"{name}.log")
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(run.stdout)
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode}, see {log_path}")
    return run.stdout, log_path


# CELLS FROM THE NETLIST

def subcircuit(netlist, name):
    """Ports and device lines of one subcircuit in the netlist, continuations joined and comments dropped."""
    lines = []
    for raw in pathlib.Path(netlist).read_text().splitlines():
        text = re.split(r"\s[$;]", " " + raw)[0].strip() if not raw.lstrip().startswith("*") else ""
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        elif text:
            lines.append(text)
    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body, ports = [], words[2:]
        elif body is not None and words[0].lower() == ".ends":
            return ports, body
        elif body is not None:
            body.append(line)
    fail(f"no subcircuit {name} in {netlist}")


def terminals(line):
    """A device line's nets: the words between its name and its model."""
    words = line.split()
    for index, word in enumerate(words[1:], start=1):
        if word.lower().startswith("sky130_fd_pr__"):
            return words[1:index]
    fail(f"no kit device in '{line}'")


def remap(line, nets):
    """The device line with its nets renamed through nets, whose keys are lower case."""
    words = line.split()
    count = len(terminals(line))
    return " ".join([words[0]] + [nets[net.lower()] for net in words[1:count + 1]] + words[count + 1:])


def nets_of(line):
    return {net.lower() for net in terminals(line)}


# DECKS

def slice_deck(index, header, netlist, corner):
    lines = [f"* slice_blocks {corner} slice {index}",
             f".include {header}",
             f".include {netlist}",
             f".include {SLICE_WRAPPER}",
             "",
             "* SUPPLIES AND BIAS",
             "VDD VDDA 0 {vdd}",
             "VBIAS bias_supply 0 {vdd}",
             "XRB bias_supply VB 0 sky130_fd_pr__res_high_po w=0.35 l=2524",
             "XMB VB VB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "XCB VB 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47",
             "",
             "* STROBE",
             "VCLK CLKS 0 PULSE(0 {vdd} 5n 1n 1n 300n 1u)",
             "",
             "* REFERENCE TAP",
             f"VREF tap_source 0 dc {LEVEL_MID}",
             f"RREF tap_source FK {TAP_RESISTANCE}",
             f"VPARK park 0 {PARK}",
             "VON on 0 {vdd}",
             "VOFF off 0 0",
             "",
             "* TRIM CODE"]
    for bit in range(7):
        lines.append(f"VBIT{bit} bit{bit} 0 dc {1 if bit == 6 else 0}")
        lines.append(f"ETRIM{bit} trim{bit} 0 bit{bit} 0 {{vdd}}")
    lines += ["",
              "XS HOLD " + " ".join(["park"] * 17) + " FK",
              "+ " + " ".join(["off"] * 17) + " on",
              "+ " + " ".join(["on"] * 17) + " off",
              "+ CLKS trim6 trim5 trim4 trim3 trim2 trim1 trim0 CMP VB VDDA 0 slice",
              "CCMP CMP 0 5f",
              "",
              "* SAMPLING SWITCH",
              "* The sampler's transmission gate scaled to one slice's share of HOLD, nfet first",
              "* as in the sampler. The whole switch on a 1/23 share weighs its level-dependent",
              "* capacitance 23 times and moved the trimmed offsets at 0.7 V and 1.5 V by 1 to 3 mV.",
              f"VHOLD hold_source 0 dc {LEVEL_MID}",
              "RHOLD hold_source hold_input 10k",
              "VTRACK track_drive 0 PWL(0 {vdd} 2n {vdd} 2.3n 0)",
              "RTRACK track_drive track_input 2k",
              "XTRACKN track_middle track_input 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
              "XTRACKP track_middle track_input VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
              "XTRACKBN track track_middle 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
              "XTRACKBP track track_middle VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
              "XTRACKCN track_b track 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
              "XTRACKCP track_b track VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
              "XSAMPLEN hold_input track HOLD 0 sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 $ 13 um / 23",
              "XSAMPLEP hold_input track_b HOLD VDDA sky130_fd_pr__pfet_01v8 w=0.61 l=0.18 ad=0.1769 as=0.1769 pd=1.8 ps=1.8 $ 14 um / 23",
              "CHOLD_WIRE HOLD 0 5f $ the slice carries its share of the hold capacitor behind its switch",
              "",
              "* The default tolerance and a 2.5 ns step move ff_hot thresholds by up to 1.5 mV.",
              ".options reltol=1e-4",
              ".end"]
    return "\n".join(lines) + "\n"


def set_code(expression):
    lines = []
    for bit in range(7):
        lines.append(f"let bitval = floor(({expression})/{2 ** bit}) - 2*floor(({expression})/{2 ** (bit + 1)})")
        lines.append(f"alter VBIT{bit} dc = bitval")
    return lines


def strobe():
    """One strobe with HOLD at target.

    The source is set back by the pedestal of the last strobe, and HOLD is read as held,
    just before the strobe, so the offsets do not include the switch's pedestal.
    """
    return ["let cmpval = -10",
            "let held = -10",
            "alter VHOLD dc = target - pedestal",
            STROBE_TRAN,
            "let cmpval = v(CMP)[length(v(CMP)) - 1]",
            f"meas tran held find v(HOLD) at={HOLD_READ}",
            "let decision = 0",
            "if cmpval < -1",
            "  let errors = errors + 1",
            "end",
            "if held < -1",
            "  let errors = errors + 1",
            "else",
            "  let pedestal = held - (target - pedestal)",
            "  let hold_level = held",
            "end",
            f"if cmpval > {TRIP}",
            "  let decision = 1",
            "end",
            "destroy all"]


def search(result, level, center, half_width, steps, settle=True):
    """Binary search of the held HOLD offset at which CMP turns to 1, with a wide retry.

    The bracket is kept in held levels, so a strobe that lands off its target still halves
    it, and the result is the mean of the held levels on either side of the trip point. With
    settle, a first strobe at the level brings the pedestal up to date; without it the first
    step takes the pedestal of the last strobe.
    """
    lines = [f"alter VREF dc = {level}",
             f"let center = {center}",
             f"let halfwidth = {half_width}",
             f"let steps = {steps}"]
    if settle:
        lines.append(f"let target = {level} + center")
        lines += strobe()
    attempt = ["let low = center - halfwidth",
               "let high = center + halfwidth",
               "let count = 0",
               "while count < steps",
               "  let mid = (low + high)/2",
               f"  let target = {level} + mid"]
    attempt += ["  " + line for line in strobe()]
    attempt += ["  if decision > 0.5",
                f"    let high = hold_level - {level}",
                "  else",
                f"    let low = hold_level - {level}",
                "  end",
                "  let count = count + 1",
                "end",
                "let edge = 0",
                "if low < center - halfwidth + 1e-9",
                "  let edge = 1",
                "end",
                "if high > center + halfwidth - 1e-9",
                "  let edge = 1",
                "end"]
    lines += attempt
    # a result on the window edge is retried once over +-102.4 mV
    lines += ["if edge > 0.5",
              "  let center = 0",
              "  let halfwidth = 0.1024",
              "  let steps = 12"]
    lines += ["  " + line for line in attempt]
    lines += ["  if edge > 0.5",
              "    let errors = errors + 1",
              "  end",
              "end",
              f"let {result} = (low + high)/2"]
    return lines


def calibration(settle=True):
    """Seven-bit successive approximation with HOLD equal to the tap, as the controller does it."""
    lines = [f"alter VREF dc = {LEVEL_MID}",
             f"let target = {LEVEL_MID}"]
    if settle:
        lines += strobe()
    lines.append("let code = 0")
    for bit in range(6, -1, -1):
        lines.append(f"let trial = code + {2 ** bit}")
        lines += set_code("trial")
        lines += strobe()
        lines += ["if decision > 0.5",
                  "  let code = trial",
                  "end"]
    return lines


def decided(vdd):
    """Breakpoints that end a strobe's transient once the output latch holds its decision.

    Both of the latch's inputs must have split, so a common-mode dip of the regeneration nodes
    early in the strobe, which lifts set and reset together, does not end it.
    """
    high, low = DECIDED * vdd, (1 - DECIDED) * vdd
    return [f"stop when v(CMP) > {high:.4f} when v(xs.xcore.set) > {high:.4f} when v(xs.xcore.reset) < {low:.4f}",
            f"stop when v(CMP) < {low:.4f} when v(xs.xcore.reset) > {high:.4f} when v(xs.xcore.set) < {low:.4f}"]


def driver(parts, fields, vdd):
    """One ngspice run that sources each slice deck in turn and echoes its fields.

    parts is a list of (decks, body): each body runs on its own decks.
    """
    names = ["cmpval", "decision", "errors", "bitval", "center", "halfwidth", "steps", "low",
             "high", "count", "mid", "target", "held", "hold_level",
             "pedestal", "edge", "code", "trial"] + [field for field in fields if field != "errors"]
    lines = ["* slice_blocks driver", ".control", "set noaskquit"]
    # every vector is made before the first analysis so that it lives in the const plot
    lines += [f"let {name} = 0" for name in dict.fromkeys(names)]
    for decks, body in parts:
        lines += deck_loop(decks, body, fields, vdd)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_loop(decks, body, fields, vdd):
    """A foreach over decks that runs body on each and echoes its fields."""
    lines = ["foreach deck " + " ".join(decks)]
    steps = ["source $deck",
             "save v(CMP) v(HOLD) v(xs.xcore.set) v(xs.xcore.reset)"]
    steps += decided(vdd)
    steps += ["let errors = 0",
             "let pedestal = 0"]
    steps += body
    steps.append("echo RESULT $deck " + " ".join(f"$&{field}" for field in fields))
    steps += ["delete all", "remcirc"]
    lines += ["  " + line for line in steps]
    lines.append("end")
    return lines


def model_body_for(index):
    """The model's body for one slice: the trim's ends at 0.7 V and 1.5 V on ENDS_SLICES only."""
    return model_body(ends=index in ENDS_SLICES)


def model_body(ends=True):
    """Searches grouped by level. Only the first strobes to settle the pedestal; later ones take the
    last strobe's, and the held-level bracket absorbs its change between levels.

    The trimmed offsets resolve to 0.05 mV and the raw offset to 0.2 mV. The trim's ends only feed
    the step and range and resolve to 0.8 mV, 0.006 mV in a step.
    """
    body = set_code("64")
    body += search("raw", LEVEL_MID, "0", "0.0128", 7)
    body += calibration(settle=False)
    body += set_code("code")
    body += search("trim_mid", LEVEL_MID, "0", "0.0016", 6, settle=False)
    body += set_code("0")
    body += search("mid0", LEVEL_MID, "raw - 0.03", "0.0128", 5, settle=False)
    body += set_code("127")
    body += search("mid127", LEVEL_MID, "2*raw - mid0", "0.0064", 4, settle=False)
    for level, name in ((LEVEL_LOW, "low"), (LEVEL_HIGH, "high")):
        body += set_code("code")
        body += search(f"trim_{name}", level, "0", "0.0032", 7, settle=False)
        if ends:
            body += set_code("0")
            body += search(f"{name}0", level, "mid0", "0.0032", 3, settle=False)
            body += set_code("127")
            body += search(f"{name}127", level, "mid127", "0.0032", 3, settle=False)
        else:
            # echoed as none, so that no slice reports the last one's ends
            body += [f"let {name}0 = -1e9", f"let {name}127 = -1e9"]
    return body


def run_slices(name, body, fields):
    """Run body on the 23 seeded slices and return their fields, slice by slice."""
    header, netlist, workdir, corner = environment()
    return simulate_slices(header, netlist, workdir, corner, name, body, fields, range(SLICES))


def simulate_slices(header, netlist, workdir, corner, name, body, fields, slices, runs=SLICE_RUNS):
    os.makedirs(workdir, exist_ok=True)
    netlist = os.path.abspath(netlist)
    write_spiceinit(workdir)

    # Without mismatch every schematic slice is the same circuit, so one stands for them all.
    simulated = list(slices) if has_mismatch(header) else list(slices)[:1]
    decks = []
    headers = seeded_headers(header, workdir)
    for index in simulated:
        deck = f"slice_{index:02d}.cir"
        with open(os.path.join(workdir, deck), "w") as handle:
            handle.write(slice_deck(index, headers[index], netlist, corner))
        decks.append(deck)

    # Each deck carries its own seed, so the split leaves every slice's result as it was.
    groups = [decks[start::runs] for start in range(runs) if decks[start::runs]]
    names = [f"{name}_{number}" for number in range(len(groups))]
    bodies = {deck: body(index) if callable(body) else body for index, deck in zip(simulated, decks)}
    for run_name, group in zip(names, groups):
        parts = []
        for deck in group:
            if parts and parts[-1][1] == bodies[deck]:
                parts[-1][0].append(deck)
            else:
                parts.append(([deck], bodies[deck]))
        with open(os.path.join(workdir, f"{run_name}.sp"), "w") as handle:
            handle.write(driver(parts, fields, header_values(header)["vdd"]))
    with concurrent.futures.ThreadPoolExecutor(len(names)) as pool:
        outputs = list(pool.map(lambda run_name: run_ngspice(workdir, run_name)[0], names))
    output = "\n".join(outputs)
    log_path = os.path.join(workdir, f"{name}_*.log")

    rows = {}
    for line in output.splitlines():
        parts = line.split()
        if len(parts) == len(fields) + 2 and parts[0] == "RESULT":
            try:
                values = [float(value) for value in parts[2:]]
            except ValueError:
                continue
            if all(math.isfinite(value) for value in values):
                # a field echoed as -1e9 was not measured on that slice
                rows[parts[1]] = {field: value for field, value in zip(fields, values) if value != -1e9}
    missing = [deck for deck in decks if deck not in rows]
    if missing:
        fail(f"no result for {', '.join(missing)}, see {log_path}")
    failed = [deck for deck in decks if rows[deck]["errors"] > 0]
    if failed:
        fail(f"unmeasured strobe or offset outside +-102 mV in {', '.join(failed)}, see {log_path}")

    ordered = [rows[deck] for deck in decks]
    if len(simulated) < len(slices):
        ordered = ordered * len(slices)
    with open(os.path.join(workdir, f"{name}.csv"), "w") as table:
        names = [field for field in fields if field != "errors"]
        table.write("slice," + ",".join(names) + "\n")
        for index, row in zip(slices, ordered):
            values = ["" if field not in row else f"{int(round(row[field]))}" if field == "code"
                      else f"{row[field] * 1e3:.3f}" for field in names]
            table.write(f"{index}," + ",".join(values) + "\n")
    return ordered


# LADDER

def tap_errors(header, netlist, folder, corner, values):
    """Every tap of the whole string at DC, less its ideal level; taps 0 and 256 are the references."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    ports, _ = subcircuit(netlist, "ladder")
    nodes = {"VREFP": "VREFP", "VREFN": "VREFN", "VSSA": "0"}
    taps = [port for port in ports if re.fullmatch(r"T\d+", port, re.IGNORECASE)]
    if sorted(int(port[1:]) for port in taps) != list(range(1, 256)):
        fail(f"the ladder in {netlist} has {len(taps)} taps, not 1 to 255")
    instance = " ".join(nodes.get(port.upper(), port) for port in ports)
    lines = [f"* slice_blocks ladder, {corner}",
             f".include {os.path.abspath(header)}",
             f".include {os.path.abspath(netlist)}",
             "VREFP VREFP 0 {vrefp}",
             "VREFN VREFN 0 {vrefn}",
             f"XLADDER {instance} ladder",
             ".control",
             "op"]
    lsb = (values["vrefp"] - values["vrefn"]) / 256
    # echo prints six digits, so each tap goes out as its error
    for index in range(1, 256):
        lines += [f"let error = v(t{index}) - {values['vrefn'] + index * lsb:.9f}", f"echo TAP {index} $&error"]
    lines += ["quit", ".endc", ".end"]
    (folder / "ladder.sp").write_text("\n".join(lines) + "\n")
    output, log_path = run_ngspice(folder, "ladder")

    levels = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "TAP":
            try:
                levels[int(words[1])] = float(words[2])
            except ValueError:
                fail(f"unreadable tap '{line}', see {log_path}")
    if sorted(levels) != list(range(1, 256)):
        fail(f"{255 - len(levels)} taps missing, see {log_path}")
    return [0.0] + [levels[index] for index in range(1, 256)] + [0.0]


# COMPARATOR NOISE

# The StrongARM has no operating point while it regenerates, so the estimate takes its input pair
# and tail at their bias midway through the integration of a strobe of slice 0, and weighs their
# input-referred density by sinc^2(pi f T) of that integration window T, a noise bandwidth of
# 1/(2 T). Integration ends when the output common mode has fallen 0.1 V. The noise of
# regeneration and of the drains' reset is left out.
NOISE_STAGE = {"hin": "hin", "ref": "ref", "hold_drain": "hold_drain", "ref_drain": "ref_drain",
               "common": "common", "tail": "tail", "vb": "VB", "strobe_late": "VDDA", "clks": "VDDA",
               "vdda": "VDDA", "vssa": "0"}
INTEGRATION_DROP = 0.1
NOISE_FROM = 1e3     # Hz, flicker below it is left to the offset and its calibration
NOISE_TO = 10e9


def noise_deck(header, netlist, corner):
    _, devices = subcircuit(netlist, "slice_core")
    kept = [line for line in devices if nets_of(line) <= set(NOISE_STAGE)]
    stage = [remap(line, NOISE_STAGE) for line in kept]
    joined = set().union(*map(nets_of, kept))
    if not set(NOISE_STAGE) - {"clks"} <= joined or not any({"common", "tail"} <= nets_of(line) for line in kept):
        fail(f"no input pair on HIN, REF, hold_drain, ref_drain and common with its tail in slice_core of {netlist}")
    lines = [f"* slice_blocks comparator noise, {corner}",
             f".include {header}",
             f".include {netlist}",
             "",
             "* SUPPLIES AND BIAS",
             "VDD VDDA 0 {vdd}",
             "VBIAS bias_supply 0 {vdd}",
             "XRB bias_supply VB 0 sky130_fd_pr__res_high_po w=0.35 l=2524",
             "XMB VB VB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "",
             "* INPUTS AND DRAINS AT THEIR INTEGRATION LEVELS",
             f"VHIN hin 0 dc {LEVEL_MID} ac 1",
             f"VREF ref 0 dc {LEVEL_MID}",
             "VHOLDDRAIN hold_drain 0 dc {vdd}",
             "VREFDRAIN ref_drain 0 dc {vdd}",
             "HHOLD difference middle VHOLDDRAIN 1",
             "HREF middle 0 VREFDRAIN -1",
             "",
             "* INPUT STAGE OF SLICE_CORE, STROBED"]
    lines += stage
    lines += ["",
              "* KLU gives wrong .noise results",
              ".options sparse",
              ".end"]
    return "\n".join(lines) + "\n"


def comparator_noise(header, netlist, folder, corner, values):
    """The comparator's input-referred rms noise (V) and the integration window (s) that it was taken over."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    seeded = seeded_headers(header, folder)[0]
    (folder / "slice_00.cir").write_text(slice_deck(0, seeded, os.path.abspath(netlist), corner))
    (folder / "stage.cir").write_text(noise_deck(seeded, os.path.abspath(netlist), corner))
    vdd = values["vdd"]
    lines = ["* slice_blocks comparator noise driver",
             ".control",
             "set noaskquit",
             "let tail_on = -1",
             "let start = -1",
             "let finish = -1",
             "let middle = -1",
             "let drains = -1",
             "let inputs = -1",
             "source slice_00.cir",
             "save v(xs.xcore.strobe_late) v(xs.xcore.hold_out) v(xs.xcore.ref_out) v(xs.xcore.hold_drain)"
             " v(xs.xcore.ref_drain) v(xs.xcore.hin) v(xs.xcore.ref)",
             f"alter VHOLD dc = {LEVEL_MID}",
             TRAN,
             "let outputs = (v(xs.xcore.hold_out) + v(xs.xcore.ref_out))/2",
             "let drain_level = (v(xs.xcore.hold_drain) + v(xs.xcore.ref_drain))/2",
             "let input_level = (v(xs.xcore.hin) + v(xs.xcore.ref))/2",
             f"meas tran tail_on when v(xs.xcore.strobe_late) = {vdd / 2} rise=1",
             f"meas tran start find outputs when v(xs.xcore.strobe_late) = {vdd / 2} rise=1",
             f"let level = start - {INTEGRATION_DROP}",
             "meas tran finish when outputs = $&level fall=1 td=$&tail_on",
             "let middle = (tail_on + finish)/2",
             "meas tran drains find drain_level at=$&middle",
             "meas tran inputs find input_level at=$&middle",
             "echo WINDOW $&tail_on $&finish $&drains $&inputs",
             "destroy all",
             "remcirc",
             "source stage.cir",
             "alter VHIN dc = inputs",
             "alter VREF dc = inputs",
             "alter VHOLDDRAIN dc = drains",
             "alter VREFDRAIN dc = drains",
             f"noise v(difference) VHIN dec 20 {NOISE_FROM:g} {NOISE_TO:g}",
             "setplot noise1",
             "wrdata spectrum.txt inoise_spectrum",
             "quit",
             ".endc",
             ".end"]
    (folder / "noise.sp").write_text("\n".join(lines) + "\n")
    output, log_path = run_ngspice(folder, "noise")

    windows = [line.split()[1:] for line in output.splitlines() if line.startswith("WINDOW")]
    try:
        tail_on, finish, drains, inputs = map(float, windows[0])
    except (IndexError, ValueError):
        fail(f"no integration window, see {log_path}")
    if not 0 < tail_on < finish or not 0 < drains <= vdd or not 0 < inputs < vdd:
        fail(f"integration window {tail_on:g} to {finish:g} s, drains {drains:g} V, inputs {inputs:g} V, "
             f"see {log_path}")
    try:
        spectrum = np.loadtxt(folder / "spectrum.txt", ndmin=2)
    except (OSError, ValueError):
        fail(f"no noise spectrum, see {log_path}")
    if spectrum.shape[0] < 100 or spectrum.shape[1] < 2 or not np.all(np.isfinite(spectrum[:, :2])):
        fail(f"short or unfinished noise spectrum in {folder / 'spectrum.txt'}")
    frequency, density = spectrum[:, 0], spectrum[:, 1]
    window = finish - tail_on
    weight = np.sinc(frequency * window) ** 2
    variance = np.trapezoid(density ** 2 * weight, frequency)
    return math.sqrt(variance), window


# SAMPLER

SAMPLER_LEVELS = [0.7, 0.9, 1.1, 1.3, 1.5]
SOURCE_RESISTANCE = "10k"
HOLD_WIRING = "129f"          # the slice wrappers' 3 fF each, the bank's 40 fF and the core's 20 fF
STEP = 20                     # ns, the input steps from the far end of the range
TRACKING = 2500               # ns, long enough to reach 1 mV at ss_cold near 0.9 V
SAMPLER_TRAN = "tran 1n {stop}n 0 10n"
COARSE = 500                  # ns from sampling to the coarse strobe
FINE = 2500                   # and to the fine strobe
# While tracking, every slice's reset holds its pair's drains and common node at VDDA, CLKS low
# and strobe_b and the isolation gates high, so each HIN switch is closed onto its 92 fF.
TRACKING_NETS = {"hin": "hin", "hold": "HOLD", "vdda": "VDDA", "vssa": "VSSA", "clks": "VSSA",
                 "strobe_b": "VDDA", "isolate_hold_b": "VDDA", "isolate_ref_b": "VDDA", "strobe_late": "VSSA",
                 "hold_drain": "VDDA", "ref_drain": "VDDA", "common": "VDDA"}


def hold_load(netlist):
    """One slice's load on HOLD while tracking: every device of slice_core on HIN."""
    _, devices = subcircuit(netlist, "slice_core")
    load = [line for line in devices if "hin" in nets_of(line)]
    unknown = sorted(set().union(*map(nets_of, load)) - set(TRACKING_NETS))
    if unknown:
        fail(f"no tracking level for {', '.join(unknown)} of slice_core in {netlist}")
    if not any("cap_mim" in line for line in load) or len(load) < 3:
        fail(f"no HIN capacitor and switches in slice_core of {netlist}")
    return [remap(line, TRACKING_NETS) for line in load]


def sampler_deck(header, netlist, corner, vdd):
    sample = STEP + TRACKING
    stop = sample + FINE + 10
    lines = [f"* slice_blocks sampler, {corner}",
             f".include {header}",
             f".include {netlist}",
             "",
             "* SUPPLY",
             f"VDD VDDA 0 {vdd}",
             "",
             "* INPUT, the level set by the driver",
             f"VIN vin_source 0 PWL(0 {LEVEL_MID} 1u {LEVEL_MID})",
             f"RIN vin_source VIN {SOURCE_RESISTANCE}",
             "",
             "* TRACK",
             f"VTRACK track_drive 0 PWL(0 {vdd} {sample}n {vdd} {sample + 0.3}n 0)",
             "RTRACK track_drive TRACK 2k",
             "VCAL cal_drive 0 0",
             "RCAL cal_drive CAL 2k",
             "",
             "* TAP 128",
             f"VTAP tap_source 0 dc {LEVEL_MID}",
             f"RTAP tap_source T128 {TAP_RESISTANCE}",
             "",
             "* WIRING, as in core",
             "CWVIN VIN 0 20f",
             "CWTRACK TRACK 0 20f",
             "CWCAL CAL 0 20f",
             "CWT128 T128 0 20f",
             f"CWHOLD HOLD 0 {HOLD_WIRING}",
             "",
             "XSAMPLER VIN HOLD T128 TRACK CAL VDDA 0 sampler",
             "",
             "* THE 23 SLICES' INPUTS",
             ".subckt hold_load HOLD VDDA VSSA"]
    lines += hold_load(netlist)
    lines += [".ends hold_load"]
    lines += [f"XLOAD{index} HOLD VDDA 0 hold_load" for index in range(SLICES)]
    lines += ["",
              "* Tolerances of the droop deck: the default ones put the pedestal about 1 mV off.",
              ".options reltol=1e-4 vntol=1e-9 abstol=1e-15 chgtol=1e-17 method=gear",
              ".end"]
    return "\n".join(lines) + "\n", stop


def sampler_blocks(header, netlist, folder, corner, values):
    """Tracking time constant, pedestal and droop rate at each level, the sampler loaded as in the converter.

    The comparators see the mean of the 23 HIN nodes, which carry nearly all of the hold capacitance
    and lag HOLD behind their switches. The input steps into each level from the far end of the
    range while TRACK is high, as after a full-scale step, and the time constant is taken from the
    last decade of the approach, from 10 mV to 1 mV short of the level. Pedestal and droop are the
    straight line through the held level at the coarse and fine strobes, so that they take in the
    charge that HOLD shares with the HIN nodes after the sample, some 100 ns near 0.9 V at ss_cold.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    vdd = values["vdd"]
    deck, stop = sampler_deck(os.path.abspath(header), os.path.abspath(netlist), corner, vdd)
    (folder / "sampler.cir").write_text(deck)
    sample = STEP + TRACKING
    inputs = [f"v(xload{index}.hin)" for index in range(SLICES)]
    lines = ["* slice_blocks sampler driver", ".control", "set noaskquit"]
    names = ["far", "near", "tracked", "coarse", "fine"]
    lines += [f"let {name} = -1" for name in names]
    lines += ["source sampler.cir", "save " + " ".join(inputs)]
    for level in SAMPLER_LEVELS:
        start = LEVEL_HIGH if level < LEVEL_MID else LEVEL_LOW
        direction, sign = ("fall", 1) if start > level else ("rise", -1)
        lines += [f"alter @VIN[pwl] = [ 0 {start} {STEP}n {start} {2 * STEP}n {level} {stop}n {level} ]",
                  SAMPLER_TRAN.format(stop=stop),
                  f"let held = ({' + '.join(inputs)})/{SLICES}",
                  f"meas tran far when held = {level + sign * 0.01:.4f} {direction}=1 td={2 * STEP}n",
                  f"meas tran near when held = {level + sign * 0.001:.4f} {direction}=1 td={2 * STEP}n",
                  f"meas tran tracked find held at={sample - 2}n",
                  f"meas tran coarse find held at={sample + COARSE}n",
                  f"meas tran fine find held at={sample + FINE}n"]
        # echo prints six digits, so levels go out as their difference from the level
        lines += [f"let {name} = {name} - {level}" for name in names[2:]]
        lines += ["echo LEVEL " + f"{level} " + " ".join(f"$&{name}" for name in names)]
        lines += [f"let {name} = -1" for name in names] + ["destroy all"]
    lines += ["quit", ".endc", ".end"]
    (folder / "sampler.sp").write_text("\n".join(lines) + "\n")
    output, log_path = run_ngspice(folder, "sampler")

    results = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 7 and words[0] == "LEVEL":
            try:
                results[float(words[1])] = dict(zip(names, map(float, words[2:])))
            except ValueError:
                fail(f"unreadable sampler result '{line}', see {log_path}")
    blocks = {"tau": [], "pedestal": [], "droop": []}
    for level in SAMPLER_LEVELS:
        found = results.get(level)
        if not found or min(found["far"], found["near"]) <= 0 or not found["far"] < found["near"]:
            fail(f"the held level did not settle to within 1 mV of {level} V, see {log_path}")
        if max(abs(found[name]) for name in names[2:]) > 0.05:
            fail(f"unmeasured held level at {level} V, see {log_path}")
        rate = (found["fine"] - found["coarse"]) / ((FINE - COARSE) * 1e-9)
        blocks["tau"].append((found["near"] - found["far"]) / math.log(10))
        blocks["pedestal"].append(found["coarse"] - found["tracked"] - rate * COARSE * 1e-9)
        blocks["droop"].append(rate)
    return blocks


# PARAMETERS OF THE MODEL

def comparator_entries(rows, pair):
    """The model's 23 comparators: schematic slices at three levels, the drawn pair at five.

    Every threshold is the held HOLD level less the tap, as the slices measure it. The drawn pair
    calibrates through its own copy of the sampling switch, so its trimmed offsets are taken
    relative to the level that calibration held HOLD at, as the slices calibrate with HOLD on the tap.
    """
    schematic = iter(rows)
    entries = []
    for index in range(SLICES):
        if index in DRAWN:
            side = pair[DRAWN[index]]
            levels = slice_pair.LEVELS
            entries.append({"raw_v": side["raw"],
                            "step_v": (side["code127"] - side["code0"]) / 127,
                            "code": side["code"],
                            "levels_v": list(levels),
                            "offset_v": [side["held"][level] - side["calibration_held"] for level in levels]})
        else:
            row = next(schematic)
            entries.append({"raw_v": row["raw"],
                            "step_v": (row["mid127"] - row["mid0"]) / 127,
                            "code": int(round(row["code"])),
                            "levels_v": [LEVEL_LOW, LEVEL_MID, LEVEL_HIGH],
                            "offset_v": [row["trim_low"], row["trim_mid"], row["trim_high"]]})
    return entries


def block_runs(header, netlist, corner, folder, runs=SLICE_RUNS):
    """Every block run at this header's corner and sample, each in its own subfolder of folder.

    With runs = 1 everything runs in turn on one core.

    Returns the model's parameters and what the figures need besides them.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    values = header_values(header)
    _, drawn = subcircuit(netlist, "slice_pair")
    if any(line.split()[-1].lower() == "slice_core" for line in drawn) or not any(line[0] in "Cc" for line in drawn):
        fail(f"slice_pair in {netlist} is not the extracted layout")
    schematic = [index for index in range(SLICES) if index not in DRAWN]
    with concurrent.futures.ThreadPoolExecutor(1 + (runs > 1)) as pool:
        slices = pool.submit(simulate_slices, header, netlist, str(folder / "slices"), corner, "slice_blocks",
                             model_body_for, FIELDS, schematic, runs)
        drawn_pair = pool.submit(slice_pair.measure, header, netlist, folder / "pair", corner, values["vdd"],
                                 model=True)
        rows, pair = slices.result(), drawn_pair.result()
    errors = tap_errors(header, netlist, folder / "ladder", corner, values)
    noise, window = comparator_noise(header, netlist, folder / "noise", corner, values)
    sampler = sampler_blocks(header, netlist, folder / "sampler", corner, values)
    parameters = {"temperature_c": values["temp"],
                  "vrefn_v": values["vrefn"],
                  "vrefp_v": values["vrefp"],
                  "comparator_noise_v": noise,
                  "sampler_levels_v": list(SAMPLER_LEVELS),
                  "tracking_tau_s": sampler["tau"],
                  "pedestal_v": sampler["pedestal"],
                  "droop_v_per_s": sampler["droop"],
                  "tap_error_v": errors,
                  "comparators": comparator_entries(rows, pair)}
    return parameters, {"rows": rows, "pair": pair, "window": window}


def parameters_file(header, netlist, corner, folder, runs=SLICE_RUNS):
    """The block runs and the model's parameter file for a header, netlist and corner, all inside folder.

    Returns the file's path. Reads nothing from the environment, so a bench can run it beside its own
    simulation.
    """
    from sirocco import model

    parameters, _ = block_runs(header, netlist, corner, folder, runs)
    path = pathlib.Path(folder) / "parameters.txt"
    model.write_parameters(path, parameters)
    return path


# FIGURES

def decision_noise(parameters):
    """One decision's rms noise: the comparator's and two kT/C samples on the isolated inputs."""
    temperature = parameters["temperature_c"] + 273.15
    return math.sqrt(parameters["comparator_noise_v"] ** 2 + 2 * BOLTZMANN * temperature / ISOLATION_CAPACITANCE)


def figures(parameters, extra):
    """The block figures, worst of every comparator where the drawn pair was measured too."""
    rows, pair = extra["rows"], extra["pair"]
    comparators = parameters["comparators"]
    drawn = [pair[side] for side in DRAWN.values()]

    def offset_at(entry, level):
        return entry["offset_v"][entry["levels_v"].index(level)]

    def worst(values):
        return max(abs(value) for value in values) * 1e3

    def step(level):
        # on ENDS_SLICES only; the drawn pair's trim ends are measured at tap 128 only
        return max((row[f"{level}127"] - row[f"{level}0"]) / 127 for row in rows if f"{level}0" in row) * 1e3

    half_ranges = [min(row["raw"] - row["mid0"], row["mid127"] - row["raw"]) for row in rows]
    half_ranges += [min(side["raw"] - side["code0"], side["code127"] - side["raw"]) for side in drawn]
    errors = np.array(parameters["tap_error_v"])
    result = [("raw_offset_mv", worst(entry["raw_v"] for entry in comparators)),
              ("trimmed_offset_mv", worst(offset_at(entry, LEVEL_MID) for entry in comparators)),
              ("trimmed_offset_low_mv", worst(offset_at(entry, LEVEL_LOW) for entry in comparators)),
              ("trimmed_offset_high_mv", worst(offset_at(entry, LEVEL_HIGH) for entry in comparators)),
              ("trim_step_low_mv", step("low")),
              ("trim_step_mid_mv", max(entry["step_v"] for entry in comparators) * 1e3),
              ("trim_step_high_mv", step("high")),
              ("trim_range_mv", min(half_ranges) * 1e3),
              ("trim_sat", sum(1 for entry in comparators if entry["code"] in (0, 127)))]
    for side in DRAWN.values():
        for level in slice_pair.LEVELS:
            result.append((f"drawn_offset_{side}_{slice_pair.level_name(level)}_mv",
                           (pair[side]["held"][level] - pair[side]["calibration_held"]) * 1e3))
    result += [("tap_error_max_mv", float(np.max(np.abs(errors))) * 1e3),
               ("tap_error_rms_mv", float(np.sqrt(np.mean(errors[1:-1] ** 2))) * 1e3),
               ("comparator_noise_mv", parameters["comparator_noise_v"] * 1e3),
               ("decision_noise_mv", decision_noise(parameters) * 1e3)]
    taus = parameters["tracking_tau_s"]
    result.append(("tracking_tau_max_ns", max(taus) * 1e9))
    for index, level in enumerate(parameters["sampler_levels_v"]):
        name = slice_pair.level_name(level)
        result += [(f"tracking_tau_{name}_ns", taus[index] * 1e9),
                   (f"pedestal_{name}_mv", parameters["pedestal_v"][index] * 1e3),
                   (f"droop_{name}_mv_per_us", parameters["droop_v_per_s"][index] * 1e-3)]
    return result


def show(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}", flush=True)


def main():
    header, netlist, workdir, corner = environment()
    parameters, extra = block_runs(header, netlist, corner, workdir)
    for name, value in figures(parameters, extra):
        show(name, value)
    print(f"# comparator_noise_mv is an estimate: input pair and tail at their bias midway through a "
          f"{extra['window'] * 1e9:.1f} ns integration, weighted by that window", flush=True)

    # model on these parameters
    try:
        from sirocco import model
    except ImportError as error:
        fail(f"no model runner: {error}")
    path = pathlib.Path(workdir) / "parameters.txt"
    folder = pathlib.Path(workdir) / "model"
    folder.mkdir(exist_ok=True)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        model.write_parameters(path, parameters)
        results = model.linearity(path, folder, seed)
    except model.ModelError as error:
        fail(f"model: {error}")
    names = ["dnl_lsb", "missing_codes", "inl_lsb", "sndr_db", "frozen_calibration_mv", "trimmed_offset_noisy_mv"]
    missing = [name for name in names + ["decision_noise_mv"] if name not in results]
    if missing:
        fail(f"the model gave no {', '.join(missing)}")
    for name in names:
        show(name, results[name])
    if abs(results["decision_noise_mv"] - decision_noise(parameters) * 1e3) > 1e-3:
        print(f"# the model's decision noise is {results['decision_noise_mv']:.4g} mV", flush=True)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"# CPU time {seconds:.0f} s", flush=True)


if __name__ == "__main__":
    main()
