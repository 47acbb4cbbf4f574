#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys

SLICES = 23
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SLICE_WRAPPER = os.path.join(ROOT, "analog", "slice.spice")
LEVEL_MID = 1.1
LEVEL_LOW = 0.7
LEVEL_HIGH = 1.5
PARK = 1.1           # unused tap inputs
TAP_RESISTANCE = "64k"  # Thevenin resistance of the ladder at mid-string
TRIP = 0.8           # CMP threshold in V, below the lowest supply's half rail
STROBE_READ = "120n"
HOLD_READ = "4.5n"   # after the sampling switch opens, before the strobe
TRAN = "tran 1n 125n 0 1n"

# RESULT FIELDS, in the order the deck echoes them
FIELDS = ["raw", "low0", "mid0", "high0", "low127", "mid127", "high127",
          "code", "trim_mid", "trim_low", "trim_high", "errors"]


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
              "XSAMPLEN hold_input track HOLD 0 sky130_fd_pr__nfet_01v8_lvt w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 $ 11 um / 23",
              "XSAMPLEP hold_input track_b HOLD VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 um / 23, held at the minimum width",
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
            TRAN,
            f"meas tran cmpval find v(CMP) at={STROBE_READ}",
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


def search(result, level, center, half_width, steps):
    """Binary search of the HOLD offset at which CMP turns to 1, with a wide retry.

    The result is the mean of the held HOLD levels on either side of the trip point.
    A first strobe at the level brings the pedestal up to date.
    """
    lines = [f"alter VREF dc = {level}",
             f"let center = {center}",
             f"let halfwidth = {half_width}",
             f"let steps = {steps}",
             f"let target = {level} + center"]
    lines += strobe()
    attempt = ["let low = center - halfwidth",
               "let high = center + halfwidth",
               "let low_held = low",
               "let high_held = high",
               "let count = 0",
               "while count < steps",
               "  let mid = (low + high)/2",
               f"  let target = {level} + mid"]
    attempt += ["  " + line for line in strobe()]
    attempt += ["  if decision > 0.5",
                "    let high = mid",
                f"    let high_held = hold_level - {level}",
                "  else",
                "    let low = mid",
                f"    let low_held = hold_level - {level}",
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
              f"let {result} = (low_held + high_held)/2"]
    return lines


def calibration():
    """Seven-bit successive approximation with HOLD equal to the tap, as the controller does it."""
    lines = [f"alter VREF dc = {LEVEL_MID}",
             f"let target = {LEVEL_MID}"]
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


def driver(decks, body, fields):
    """One ngspice run that sources each slice deck in turn and echoes its fields."""
    names = ["cmpval", "decision", "errors", "bitval", "center", "halfwidth", "steps", "low",
             "high", "low_held", "high_held", "count", "mid", "target", "held", "hold_level",
             "pedestal", "edge", "code", "trial"] + [field for field in fields if field != "errors"]
    lines = ["* slice_blocks driver", ".control", "set noaskquit"]
    # every vector is made before the first analysis so that it lives in the const plot
    lines += [f"let {name} = 0" for name in dict.fromkeys(names)]
    lines.append("foreach deck " + " ".join(decks))
    steps = ["source $deck",
             "save v(CMP) v(HOLD)",
             "let errors = 0",
             "let pedestal = 0"]
    steps += body
    steps.append("echo RESULT $deck " + " ".join(f"$&{field}" for field in fields))
    steps.append("remcirc")
    lines += ["  " + line for line in steps]
    lines += ["end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_body():
    # offsets that are reported resolve to 0.05 mV, the end codes only feed the step and
    # range and resolve to 0.4 mV
    body = set_code("64")
    body += search("raw", LEVEL_MID, "0", "0.0256", 9)
    body += set_code("0")
    body += search("mid0", LEVEL_MID, "raw - 0.032", "0.0256", 7)
    body += search("low0", LEVEL_LOW, "mid0", "0.0032", 4)
    body += search("high0", LEVEL_HIGH, "mid0", "0.0032", 4)
    body += set_code("127")
    body += search("mid127", LEVEL_MID, "2*raw - mid0", "0.0064", 5)
    body += search("low127", LEVEL_LOW, "mid127", "0.0032", 4)
    body += search("high127", LEVEL_HIGH, "mid127", "0.0032", 4)
    body += calibration()
    body += set_code("code")
    body += search("trim_mid", LEVEL_MID, "0", "0.0016", 6)
    body += search("trim_low", LEVEL_LOW, "0", "0.0032", 7)
    body += search("trim_high", LEVEL_HIGH, "0", "0.0032", 7)
    return body


def run_slices(name, body, fields):
    """Run body on the 23 seeded slices and return their fields, slice by slice."""
    header, netlist, workdir, corner = environment()
    os.makedirs(workdir, exist_ok=True)
    netlist = os.path.abspath(netlist)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    decks = []
    for index, path in enumerate(seeded_headers(header, workdir)):
        deck = f"slice_{index:02d}.cir"
        with open(os.path.join(workdir, deck), "w") as handle:
            handle.write(slice_deck(index, path, netlist, corner))
        decks.append(deck)
    with open(os.path.join(workdir, f"{name}.sp"), "w") as handle:
        handle.write(driver(decks, body, fields))

    log_path = os.path.join(workdir, f"{name}.log")
    with open(log_path, "w") as log:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log.write(run.stdout)
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode}, see {log_path}")

    rows = {}
    for line in run.stdout.splitlines():
        parts = line.split()
        if len(parts) == len(fields) + 2 and parts[0] == "RESULT":
            try:
                values = [float(value) for value in parts[2:]]
            except ValueError:
                continue
            if all(math.isfinite(value) for value in values):
                rows[parts[1]] = dict(zip(fields, values))
    missing = [deck for deck in decks if deck not in rows]
    if missing:
        fail(f"no result for {', '.join(missing)}, see {log_path}")
    failed = [deck for deck in decks if rows[deck]["errors"] > 0]
    if failed:
        fail(f"unmeasured strobe or offset outside +-102 mV in {', '.join(failed)}, see {log_path}")

    ordered = [rows[deck] for deck in decks]
    with open(os.path.join(workdir, f"{name}.csv"), "w") as table:
        names = [field for field in fields if field != "errors"]
        table.write("slice," + ",".join(names) + "\n")
        for index, row in enumerate(ordered):
            values = [f"{int(round(row[field]))}" if field == "code" else f"{row[field] * 1e3:.3f}"
                      for field in names]
            table.write(f"{index}," + ",".join(values) + "\n")
    return ordered


# FIGURES

def figures(rows):
    def worst_abs(field):
        return max(abs(row[field]) for row in rows) * 1e3

    def step(level):
        return max((row[f"{level}127"] - row[f"{level}0"]) / 127 for row in rows) * 1e3

    half_range = min(min(row["raw"] - row["mid0"], row["mid127"] - row["raw"]) for row in rows) * 1e3
    return [("raw_offset_mv", worst_abs("raw")),
            ("trimmed_offset_mv", worst_abs("trim_mid")),
            ("trimmed_offset_low_mv", worst_abs("trim_low")),
            ("trimmed_offset_high_mv", worst_abs("trim_high")),
            ("trim_step_low_mv", step("low")),
            ("trim_step_mid_mv", step("mid")),
            ("trim_step_high_mv", step("high")),
            ("trim_range_mv", half_range),
            ("trim_sat", sum(1 for row in rows if int(round(row["code"])) in (0, 127)))]


def main():
    for name, value in figures(run_slices("slice_blocks", model_body(), FIELDS)):
        print(f"{name} = {value}" if name == "trim_sat" else f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
