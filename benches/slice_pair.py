#!/usr/bin/env python3
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SLICES = ["A", "B"]
TAP_LEVEL = 1.1                 # tap 128
TAP_RESISTANCE = "64k"          # Thevenin resistance of the ladder at mid-string
SOURCE_RESISTANCE = "10k"
TRIP = 0.8                      # CMP threshold in V, below the lowest supply's half rail

# STROBE SCHEDULE (ns), half a clock period from the switch opening to the strobe
# The drawn pair's drains carry about 50 fF of wiring each, so near its threshold it decides
# 100 ns or more after the strobe, and CMP is read at the end of the strobe's half period.
SWITCH_ON = 20
SWITCH_OFF = 520
STROBE = 1020
READ = 1470
TRAN = "tran 1n 1480n 0 2n"
EDGE = 0.3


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
    """A switch's control, high from SWITCH_ON to SWITCH_OFF; level 0 keeps it open with the same points."""
    return f"0 0 {SWITCH_ON}n 0 {SWITCH_ON + EDGE}n {level} {SWITCH_OFF}n {level} {SWITCH_OFF + EDGE}n 0"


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
    ports = next(line.split()[2:] for line in pathlib.Path(netlist).read_text().splitlines()
                 if line.lower().startswith(".subckt slice_pair"))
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
             "XN IN gate OUT VSSA sky130_fd_pr__nfet_01v8_lvt w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.54 ps=2.54 $ 11 um x 2/23",
             "XP IN gateb OUT VDDA sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 8 um x 2/23",
             ".ends share_switch",
             f"VIN vin_source 0 dc {TAP_LEVEL}",
             f"RIN vin_source vin {SOURCE_RESISTANCE}",
             f"VCAL cal_drive 0 PWL({pwl(0)})",
             "RCAL cal_drive cal 2k",
             f"VTRACK track_drive 0 PWL({pwl(0)})",
             "RTRACK track_drive track 2k",
             "XCAL tap128 HOLD cal VDDA 0 share_switch",
             "XSAMPLE vin HOLD track VDDA 0 share_switch",
             "CHOLD_WIRE HOLD 0 10f $ each slice carries its share of the hold capacitor behind its switch",
             f".ic v(HOLD)={TAP_LEVEL}",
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
              ".options reltol=1e-4",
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
             TRAN,
             f"meas tran cmp_a find v(A_CMP) at={READ}n",
             f"meas tran cmp_b find v(B_CMP) at={READ}n",
             f"meas tran tap_level find v(tap128) at={STROBE}n",
             "let decision_a = 0",
             "let decision_b = 0"]
    for side in ("a", "b"):
        lines += [f"if cmp_{side} < -1",
                  "  let errors = errors + 1",
                  "end",
                  f"if cmp_{side} > {TRIP}",
                  f"  let decision_{side} = 1",
                  "end"]
    lines += ["if tap_level < 0",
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


def prologue(title, deck_name):
    """The driver's first lines, up to the deck's source."""
    names = ["cmp_a", "cmp_b", "tap_level", "decision_a", "decision_b", "errors", "bitval", "bitvolt", "code_a", "code_b",
             "trial_a", "trial_b", "halfwidth", "steps", "low", "high", "count", "mid", "vin", "edge",
             "error_level", "offset_a", "offset_b"]
    lines = [f"* {title}", ".control", "set noaskquit"]
    # every vector is made before the first analysis so that it lives in the const plot
    lines += [f"let {name} = 0" for name in names]
    lines += [f"source {deck_name}", "save v(A_CMP) v(B_CMP) v(tap128)"]
    return lines


def driver(deck_name, vdd):
    lines = prologue("slice_pair driver", deck_name)
    lines += calibration(vdd)
    lines += set_code("A", "code_a", vdd) + set_code("B", "code_b", vdd)
    lines += switches("TRACK", vdd)
    for side in ("a", "b"):
        lines += search(side, 0.0064, 8)
    lines += ["echo RESULT $&code_a $&code_b $&offset_a $&offset_b $&errors", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(make_driver, name):
    """Writes the pair's deck and a driver, runs ngspice on them; returns its output and log."""
    header, netlist, workdir, corner, vdd = environment()
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    (workdir / "slice_pair.cir").write_text(deck(os.path.abspath(header), os.path.abspath(netlist), corner, vdd))
    (workdir / f"{name}.sp").write_text(make_driver("slice_pair.cir", vdd))

    log_path = workdir / f"{name}.log"
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    log_path.write_text(run.stdout)
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode}, see {log_path}")
    return run.stdout, log_path


def main():
    output, log_path = simulate(driver, "slice_pair")
    results = [line.split()[1:] for line in output.splitlines() if line.startswith("RESULT")]
    if len(results) != 1 or len(results[0]) != 5:
        fail(f"no result, see {log_path}")
    try:
        code_a, code_b, offset_a, offset_b, errors = map(float, results[0])
    except ValueError:
        fail(f"unreadable result {results[0]}, see {log_path}")
    if errors > 0 or not all(map(math.isfinite, (offset_a, offset_b))):
        fail(f"unmeasured strobe or offset outside +-51 mV, see {log_path}")

    print(f"trim_code_a = {int(round(code_a))}")
    print(f"trim_code_b = {int(round(code_b))}")
    print(f"offset_a_mv = {offset_a * 1e3:.3f}")
    print(f"offset_b_mv = {offset_b * 1e3:.3f}")
    print(f"trimmed_offset_mv = {max(abs(offset_a), abs(offset_b)) * 1e3:.3f}")


if __name__ == "__main__":
    main()
