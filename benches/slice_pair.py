#!/usr/bin/env python3
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sirocco import netlist as netlists  # noqa: E402
SLICES = ["A", "B"]
SIDES = ["a", "b"]
TAP_LEVEL = 1.1                 # tap 128
LEVELS = [0.7, 0.9, 1.1, 1.3, 1.5]
TAP_RESISTANCE = "64k"          # Thevenin resistance of the ladder at mid-string
SOURCE_RESISTANCE = "10k"
TRIP = 0.8                      # CMP threshold in V, below the lowest supply's half rail

# STROBE SCHEDULE (ns), half a clock period from the switch opening to the strobe
# The switch is closed from the start, so the operating point puts HOLD on its source at any
# level. The drawn pair's drains carry about 50 fF of wiring each, so near its threshold it
# decides 100 ns or more after the strobe, and CMP is read at the end of the strobe's half period.
SWITCH_OFF = 20
STROBE = 520
READ = 970
# Steps of up to 50 ns between the edges stayed within 0.03 mV of 2 ns steps at tt, with a third
# of the time points.
TRAN = "tran 2n 980n 0 50n"
EDGE = 0.3

# SEARCH WINDOWS (V, steps)
TAP_SEARCH = (0.0064, 8)        # 0.05 mV at tap 128, as the row reads it
LEVEL_SEARCH = (0.0064, 7)      # 0.1 mV at the other levels
WIDE_WIDTH = 0.0512             # retry of a result on its window's edge, at the window's resolution
RAW_SEARCH = (0.0128, 7)        # code 64, 0.2 mV
END_SEARCH = (0.0256, 6)        # codes 0 and 127, 0.8 mV, for the trim step


def fail(message):
    print(f"slice_pair: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing " + ", ".join(missing))
    return [os.environ[name] for name in names]


def pwl(level):
    """A switch's control, high from the start to SWITCH_OFF; level 0 keeps it open with the same points."""
    return f"0 {level} {SWITCH_OFF}n {level} {SWITCH_OFF + EDGE}n 0"


def level_name(level):
    return f"{level:g}".replace(".", "p")


# DECK

def connection(port):
    """The bench node on each port of slice_pair."""
    port = port.upper()
    if port in ("HOLD", "CLKS", "VB", "VDDA"):
        return port
    if port == "VSSA":
        return "0"
    found = re.fullmatch(r"[AB]_(F\w+|TRIM\d|CMP)", port)
    if found:
        name = found.group(1)
        if name == "FK":
            return "tap128"
        return "park" if name.startswith("F") else port
    if port.startswith("SEL"):
        complement = re.fullmatch(r"SELB\d+|SEL[CK]B", port)
        high = port == "SELK" or complement and port != "SELKB"
        return "select_high" if high else "select_low"
    fail(f"no bench node for the port {port}")


def deck(header, netlist, corner, vdd):
    ports = next((line.split()[2:] for line in pathlib.Path(netlist).read_text().splitlines()
                  if line.lower().startswith(".subckt slice_pair")), None)
    if ports is None:
        fail(f"no slice_pair in {netlist}")
    lines = [f"* slice_pair trim and trimmed offset, {corner}",
             f".include {header}",
             f".include {netlist}",
             "",
             "* SUPPLIES AND BIAS",
             f"VDD VDDA 0 {vdd}",
             f"VBIAS bias_supply 0 {vdd}",
             "XRB bias_supply VB 0 sky130_fd_pr__res_high_po w=0.35 l=2524",
             "XMB VB VB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "XCB VB 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47",
             "",
             "* LADDER TAPS",
             f"VTAP tap_source 0 dc {TAP_LEVEL}",
             f"RTAP tap_source tap128 {TAP_RESISTANCE}",
             f"VPARK park_source 0 dc {TAP_LEVEL}",
             f"RPARK park_source park {TAP_RESISTANCE}",
             "",
             "* SELECT LINES, tap FK on",
             f"VHIGH select_high_drive 0 {vdd}",
             "RHIGH select_high_drive select_high 500",
             "VLOW select_low_drive 0 0",
             "RLOW select_low_drive select_low 500",
             "",
             "* HOLD THROUGH THE SAMPLER'S GATE SCALED TO TWO SLICES' SHARE",
             "* The whole switches on a 2/23 share weigh their charge and level-dependent capacitance",
             "* 11.5 times and pushed both trims to code 127.",
             ".subckt share_switch IN OUT ON VDDA VSSA",
             "XOFFN off ON VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
             "XOFFP off ON VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
             "XGATEN gate off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
             "XGATEP gate off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
             "XGATEBN gateb gate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
             "XGATEBP gateb gate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
             "XN IN gate OUT VSSA sky130_fd_pr__nfet_01v8_lvt w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84 $ 13 um x 2/23",
             "XP IN gateb OUT VDDA sky130_fd_pr__pfet_01v8 w=1.22 l=0.18 ad=0.3538 as=0.3538 pd=3.02 ps=3.02 $ 14 um x 2/23",
             ".ends share_switch",
             f"VIN vin_source 0 dc {TAP_LEVEL}",
             f"RIN vin_source vin {SOURCE_RESISTANCE}",
             f"VCAL cal_drive 0 PWL({pwl(vdd)})",
             "RCAL cal_drive cal 2k",
             f"VTRACK track_drive 0 PWL({pwl(0)})",
             "RTRACK track_drive track 2k",
             "XCAL tap128 HOLD cal VDDA 0 share_switch",
             "XSAMPLE vin HOLD track VDDA 0 share_switch",
             "CHOLD_WIRE HOLD 0 10f $ each slice carries its share of the hold capacitor behind its switch",
             "",
             "* STROBE",
             f"VCLK clks_drive 0 PWL(0 0 {STROBE}n 0 {STROBE + EDGE}n {vdd})",
             "RCLK clks_drive CLKS 200",
             "",
             "* TRIM CODES"]
    for side in SLICES:
        for bit in range(7):
            lines.append(f"VT{side}{bit} {side}_TRIM{bit}_drive 0 dc 0")
            lines.append(f"RT{side}{bit} {side}_TRIM{bit}_drive {side}_TRIM{bit} 2k")
    lines += ["",
              "XDUT " + " ".join(connection(port) for port in ports) + " slice_pair",
              "CA A_CMP 0 5f",
              "CB B_CMP 0 5f",
              "",
              "* KLU solves the extracted pair about a fifth faster than the default solver.",
              ".options reltol=1e-4 klu",
              ".end"]
    return "\n".join(lines) + "\n"


# CONTROL

def set_code(side, expression, vdd):
    lines = []
    for bit in range(7):
        lines.append(f"let bitval = floor(({expression})/{2 ** bit}) - 2*floor(({expression})/{2 ** (bit + 1)})")
        lines.append(f"let bitvolt = bitval*{vdd}")
        lines.append(f"alter VT{side}{bit} dc = bitvolt")
    return lines


def switches(closed, vdd):
    return [f"alter @V{name}[pwl] = [ {pwl(vdd if name == closed else 0)} ]" for name in ("CAL", "TRACK")]


def strobe():
    """One transient; decision_a and decision_b are 1 where that comparator read HOLD above its reference."""
    lines = ["let cmp_a = -10",
             "let cmp_b = -10",
             "let tap_level = -10",
             "let held = -10",
             TRAN,
             f"meas tran cmp_a find v(A_CMP) at={READ}n",
             f"meas tran cmp_b find v(B_CMP) at={READ}n",
             f"meas tran tap_level find v(tap128) at={STROBE}n",
             f"meas tran held find v(HOLD) at={STROBE - 1}n",
             "let decision_a = 0",
             "let decision_b = 0"]
    for side in SIDES:
        lines += [f"if cmp_{side} < -1",
                  "  let errors = errors + 1",
                  "end",
                  f"if cmp_{side} > {TRIP}",
                  f"  let decision_{side} = 1",
                  "end"]
    lines += ["if tap_level < 0",
              "  let errors = errors + 1",
              "end",
              "if held < 0",
              "  let errors = errors + 1",
              "end",
              "destroy all"]
    return lines


def calibration(vdd):
    """Seven-bit successive approximation of both trims at once, HOLD taken from tap 128 through the calibration switch."""
    lines = switches("CAL", vdd) + ["let code_a = 0", "let code_b = 0"]
    for bit in range(6, -1, -1):
        lines += [f"let trial_a = code_a + {2 ** bit}", f"let trial_b = code_b + {2 ** bit}"]
        lines += set_code("A", "trial_a", vdd) + set_code("B", "trial_b", vdd)
        lines += strobe()
        lines += ["if decision_a > 0.5", "  let code_a = trial_a", "end",
                  "if decision_b > 0.5", "  let code_b = trial_b", "end"]
    # where calibration held HOLD against its tap, the calibration switch's pedestal
    lines.append("let calibration_held = held - tap_level")
    return lines


def search(side, half_width, steps):
    """Binary search of the input, relative to tap 128, at which one comparator turns to 1."""
    attempt = ["let low = -halfwidth",
               "let high = halfwidth",
               "let count = 0",
               "while count < steps",
               "  let mid = (low + high)/2",
               f"  let vin = {TAP_LEVEL} + mid",
               "  alter VIN dc = vin"]
    attempt += ["  " + line for line in strobe()]
    attempt += ["  let error_level = vin - tap_level - mid",
                f"  if decision_{side} > 0.5",
                "    let high = mid",
                "  else",
                "    let low = mid",
                "  end",
                "  let count = count + 1",
                "end",
                "let edge = 0",
                "if low < -halfwidth + 1e-9",
                "  let edge = 1",
                "end",
                "if high > halfwidth - 1e-9",
                "  let edge = 1",
                "end"]
    lines = [f"let halfwidth = {half_width}", f"let steps = {steps}"] + attempt
    # a result on the bracket's edge is searched again over +-51.2 mV
    lines += ["if edge > 0.5", "  let halfwidth = 0.0512", "  let steps = 11"]
    lines += ["  " + line for line in attempt]
    lines += ["  if edge > 0.5", "    let errors = errors + 1", "  end", "end",
              f"let offset_{side} = (low + high)/2 + error_level"]
    return lines


def joint_search(level, window, center=0):
    """Binary search of both comparators' thresholds about the tap at level plus center, one input for both.

    A strobe serves both searches while their brackets agree, and after that only the one whose
    bracket it halves, so each result is the one that a search of its own would give. Leaves
    offset_a and offset_b (input less tap) and held_a and held_b (held HOLD less tap).
    """
    half_width, steps = window
    wide_steps = steps + round(math.log2(WIDE_WIDTH / half_width))
    lines = []
    for side in SIDES:
        lines += [f"let width_{side} = {half_width}",
                  f"let steps_{side} = {steps}",
                  f"let low_{side} = -width_{side}",
                  f"let high_{side} = width_{side}",
                  f"let count_{side} = 0",
                  f"let wide_{side} = 0",
                  f"let active_{side} = 1"]
    lines += ["while active_a + active_b > 0.5",
              "  if active_a > 0.5",
              "    let mid = (low_a + high_a)/2",
              "  else",
              "    let mid = (low_b + high_b)/2",
              "  end",
              f"  let vin = {level + center:.6f} + mid",
              "  alter VIN dc = vin"]
    lines += ["  " + line for line in strobe()]
    for side in SIDES:
        update = [f"let error_{side} = vin - tap_level - mid",
                  f"if decision_{side} > 0.5",
                  f"  let high_{side} = mid",
                  f"  let high_held_{side} = held - tap_level",
                  "else",
                  f"  let low_{side} = mid",
                  f"  let low_held_{side} = held - tap_level",
                  "end",
                  f"let count_{side} = count_{side} + 1",
                  f"if count_{side} > steps_{side} - 0.5",
                  "  let edge = 0",
                  f"  if low_{side} < -width_{side} + 1e-9",
                  "    let edge = 1",
                  "  end",
                  f"  if high_{side} > width_{side} - 1e-9",
                  "    let edge = 1",
                  "  end",
                  f"  let active_{side} = 0",
                  "  if edge > 0.5",
                  f"    if wide_{side} > 0.5",
                  "      let errors = errors + 1",
                  "    else",
                  f"      let wide_{side} = 1",
                  f"      let width_{side} = {WIDE_WIDTH}",
                  f"      let steps_{side} = {wide_steps}",
                  f"      let low_{side} = -width_{side}",
                  f"      let high_{side} = width_{side}",
                  f"      let count_{side} = 0",
                  f"      let active_{side} = 1",
                  "    end",
                  "  end",
                  "end"]
        lines += [f"  if active_{side} > 0.5",
                  f"    if abs(low_{side} + high_{side} - 2*mid) < 1e-12"]
        lines += ["      " + line for line in update]
        lines += ["    end", "  end"]
    lines.append("end")
    for side in SIDES:
        lines += [f"let offset_{side} = (low_{side} + high_{side})/2 + error_{side}",
                  f"let held_{side} = (low_held_{side} + high_held_{side})/2"]
    return lines


def prologue(title, deck_name):
    """The driver's first lines, up to the deck's source."""
    names = ["cmp_a", "cmp_b", "tap_level", "held", "decision_a", "decision_b", "errors", "bitval", "bitvolt",
             "code_a", "code_b", "trial_a", "trial_b", "halfwidth", "steps", "low", "high", "count", "mid", "vin",
             "edge", "error_level", "offset_a", "offset_b", "calibration_held"]
    for side in SIDES:
        names += [f"{name}_{side}" for name in ("width", "steps", "low", "high", "count", "wide", "active", "error",
                                                "low_held", "high_held", "held")]
    lines = [f"* {title}", ".control", "set noaskquit"]
    # every vector is made before the first analysis so that it lives in the const plot
    lines += [f"let {name} = 0" for name in names]
    lines += [f"source {deck_name}", "save v(A_CMP) v(B_CMP) v(tap128) v(HOLD)"]
    return lines


def report(tag):
    """Echo one result line of both comparators."""
    return [f"echo RESULT {tag} $&offset_a $&offset_b $&held_a $&held_b $&errors"]


def levels_driver(model):
    """Calibration at tap 128, then the trimmed offsets at every level; with model, also code 64 and the trim's ends."""
    def make(deck_name, vdd):
        lines = prologue("slice_pair driver", deck_name)
        lines += calibration(vdd)
        lines += ["echo CALIBRATION $&code_a $&code_b $&calibration_held $&errors"]
        lines += set_code("A", "code_a", vdd) + set_code("B", "code_b", vdd)
        lines += switches("TRACK", vdd)
        for level in LEVELS:
            lines += [f"alter VTAP dc = {level}", f"alter VPARK dc = {level}"]
            lines += joint_search(level, TAP_SEARCH if level == TAP_LEVEL else LEVEL_SEARCH)
            lines += report(level_name(level))
        if model:
            lines += [f"alter VTAP dc = {TAP_LEVEL}", f"alter VPARK dc = {TAP_LEVEL}"]
            # the ends are searched about the drawn trim's usual reach from code 64
            for code, window, center in ((64, RAW_SEARCH, 0), (0, END_SEARCH, -0.012), (127, END_SEARCH, 0.012)):
                lines += set_code("A", str(code), vdd) + set_code("B", str(code), vdd)
                lines += joint_search(TAP_LEVEL, window, center)
                lines += report(f"code{code}")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    return make


def run(header, netlist, folder, corner, vdd, make_driver, name):
    """Writes the pair's deck and a driver into folder, runs ngspice on them; returns its output and log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    try:
        merged, _, _ = netlists.write_merged(netlist, folder, "slice_pair")
    except netlists.NetlistError as error:
        fail(f"cannot merge the drawn pair's units: {error}")
    (folder / "slice_pair.cir").write_text(deck(os.path.abspath(header), merged, corner, vdd))
    (folder / f"{name}.sp").write_text(make_driver("slice_pair.cir", vdd))

    log_path = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {log_path}")
    return result.stdout, log_path


def simulate(make_driver, name):
    header, netlist, workdir, corner, vdd = environment()
    return run(header, netlist, workdir, corner, vdd, make_driver, name)


def numbers(words, count, log_path):
    try:
        values = [float(word) for word in words]
    except ValueError:
        fail(f"unreadable result {' '.join(words)}, see {log_path}")
    if len(values) != count or not all(map(math.isfinite, values)):
        fail(f"short or unfinished result {' '.join(words)}, see {log_path}")
    return values


def measure(header, netlist, folder, corner, vdd, model=False):
    """The drawn comparators after calibration at tap 128, side by side.

    Each side's entry holds its code, offsets (input less tap, V) and held (held HOLD less tap, V)
    keyed by level, and with model its held thresholds at codes 64, 0 and 127 at tap 128 and the
    calibration's own held level (the pedestal of the calibration switch).
    """
    output, log_path = run(header, netlist, folder, corner, vdd, levels_driver(model), "slice_pair")
    calibrations = [line.split()[1:] for line in output.splitlines() if line.startswith("CALIBRATION")]
    if len(calibrations) != 1:
        fail(f"no calibration result, see {log_path}")
    code_a, code_b, calibration_held, errors = numbers(calibrations[0], 4, log_path)
    results = {}
    for line in output.splitlines():
        if line.startswith("RESULT"):
            words = line.split()
            results[words[1]] = numbers(words[2:], 5, log_path)
    tags = [level_name(level) for level in LEVELS] + (["code64", "code0", "code127"] if model else [])
    missing = [tag for tag in tags if tag not in results]
    if missing:
        fail(f"no result for {', '.join(missing)}, see {log_path}")
    if errors > 0 or any(results[tag][4] > 0 for tag in tags):
        fail(f"unmeasured strobe or offset outside +-51 mV, see {log_path}")

    sides = {}
    for index, side in enumerate(SIDES):
        entry = {"code": int(round((code_a, code_b)[index])),
                 "offsets": {level: results[level_name(level)][index] for level in LEVELS},
                 "held": {level: results[level_name(level)][2 + index] for level in LEVELS},
                 "calibration_held": calibration_held}
        if model:
            entry.update({name: results[tag][2 + index]
                          for name, tag in (("raw", "code64"), ("code0", "code0"), ("code127", "code127"))})
        sides[side] = entry
    return sides


def main():
    header, netlist, workdir, corner, vdd = environment()
    sides = measure(header, netlist, workdir, corner, vdd)
    for side in SIDES:
        print(f"trim_code_{side} = {sides[side]['code']}")
    for side in SIDES:
        print(f"offset_{side}_mv = {sides[side]['offsets'][TAP_LEVEL] * 1e3:.3f}")
    print(f"trimmed_offset_mv = {max(abs(sides[side]['offsets'][TAP_LEVEL]) for side in SIDES) * 1e3:.3f}")
    for level in LEVELS:
        for side in SIDES:
            print(f"offset_{side}_{level_name(level)}_mv = {sides[side]['offsets'][level] * 1e3:.3f}")


if __name__ == "__main__":
    main()
