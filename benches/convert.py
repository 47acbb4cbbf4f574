#!/usr/bin/env python3
"""Whole-converter bench: reset, calibration, six DC conversions and the offset readout."""

import argparse
import fcntl
import math
import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sirocco import measure  # noqa: E402
from sirocco import netlist as netlists  # noqa: E402
from sirocco.measure import MeasureError  # noqa: E402

COSIM_LIB = ROOT / "build" / "cosim" / "sirocco_cosim.so"
LEVELS = ["analog/slice.spice", "analog/bank.spice", "analog/core.spice"]
SLICES = 23

# SCHEDULE (us)
PERIOD = 1.0
FIRST_EDGE = 0.5                # rising edges at 0.5, 1.5, ..
RELEASE = 2.8                   # RST_N low across three rising edges
CAL_EDGES = 18                  # the schedule below assumes this calibration length
# 79.5 LSB (0.948 V) lies where the input and isolation switches are weakest at ss_cold, and it
# follows 252.5 LSB so that HOLD must track a full-scale step into that band.
INPUTS_LSB = [3.5, 47.5, 128.5, 224.5, 252.5, 79.5]
BRACKET_MV = [-1.2, -0.6, 0.6, 1.2]
SETTLE_STEPS = 1                # readout step read by nobody, while tap 128 settles
READ_BEFORE_EDGE = 0.05
INPUT_RAMP = 0.02

FIRST_RELEASED_EDGE = FIRST_EDGE + math.ceil((RELEASE - FIRST_EDGE) / PERIOD) * PERIOD
CAL_DONE_EDGE = FIRST_RELEASED_EDGE + (CAL_EDGES - 1) * PERIOD
FIRST_SAMPLE = CAL_DONE_EDGE + PERIOD
LAST_CODE = FIRST_SAMPLE + 4 * len(INPUTS_LSB) - PERIOD
TEST_RISE = LAST_CODE - 1.5
BRACKET_MODE = FIRST_SAMPLE + 4 * (len(INPUTS_LSB) - 1) + 0.5
STOP = LAST_CODE + 2 * (SETTLE_STEPS + len(BRACKET_MV)) + 0.2


def env(name):
    try:
        return os.environ[name]
    except KeyError:
        sys.exit(f"convert: {name} is not set")


def pwl(points):
    return " ".join(f"{time:.4f}u {value}" for time, value in points)


def input_points(vrefn, lsb, calibration_vin=None):
    points, level = [], vrefn + INPUTS_LSB[0] * lsb
    if calibration_vin is None:
        points.append((0.0, f"{level:.7f}"))
    else:
        # TRACK rises at the calibration-done edge, after the last trim was decided one edge
        # earlier, and falls at the first sample, so VIN reaches the first input at the start
        # of the first conversion's tracking.
        points.append((0.0, f"{calibration_vin:.7f}"))
        points.append((CAL_DONE_EDGE, f"{calibration_vin:.7f}"))
        points.append((CAL_DONE_EDGE + INPUT_RAMP, f"{level:.7f}"))
    for index, code in enumerate(INPUTS_LSB[1:], start=1):
        change = FIRST_SAMPLE + 4 * (index - 1) + 0.2
        points.append((change, f"{level:.7f}"))
        level = vrefn + code * lsb
        points.append((change + INPUT_RAMP, f"{level:.7f}"))
    return points


def bracket_points():
    points = [(0.0, f"{BRACKET_MV[0] * 1e-3:.6f}")]
    for step in range(1, len(BRACKET_MV)):
        change = LAST_CODE + 2 * (SETTLE_STEPS + step) + 0.1
        points.append((change, f"{BRACKET_MV[step - 1] * 1e-3:.6f}"))
        points.append((change + INPUT_RAMP, f"{BRACKET_MV[step] * 1e-3:.6f}"))
    return points


def deck(header, netlist, vdd, vrefp, vrefn, calibration_vin=None):
    lsb = (vrefp - vrefn) / 256
    controller = (ROOT / "benches" / "controller.inc").read_text()
    controller = controller.replace("@COSIM_LIB@", str(COSIM_LIB))
    includes = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    core_pins = " ".join(
        ["VIN", "VREFP", "VREFN", "CLK", "TRACK_L", "CAL_L", "SELC_L", "SELK_L"]
        + [f"SEL_L{j}" for j in range(16)] + ["EN_L"]
        + [f"TR{k}_{bit}" for k in range(SLICES) for bit in range(6, -1, -1)]
        + [f"CMP{k}" for k in range(SLICES)] + ["VDDA", "0"])
    saves = " ".join(
        ["v(clk)", "v(rst_n)", "v(cal_done)", "v(valid)", "v(trim_sat)", "v(vin)",
         "v(xcore.t128)", "v(xcore.hold)", "v(vdda)", "v(vrefp)", "v(vrefn)",
         "i(vdda)", "i(vrefp)", "i(vrefn)"]
        + [f"v(dout{bit})" for bit in range(7, -1, -1)]
        + [f"v(cmp{k})" for k in range(SLICES)]
        + [f"v(tr{k}_{bit})" for k in range(SLICES) for bit in range(6, -1, -1)])
    return f"""* sirocco-subrange whole-converter bench
.include {header}
.include {netlist}
{includes}

* SUPPLIES AND REFERENCES
VDDA VDDA 0 {vdd}
VREFP VREFP 0 {vrefp}
VREFN VREFN 0 {vrefn}

* CLOCK, RESET AND TEST
VCLK CLK_SRC 0 PULSE(0 {vdd} {FIRST_EDGE}u 2n 2n {PERIOD / 2 * 1e3 - 2:.0f}n {PERIOD}u)
RCLK CLK_SRC CLK 100
VRST RST_SRC 0 PWL({pwl([(0, 0), (RELEASE, 0), (RELEASE + 0.002, vdd)])})
RRST RST_SRC RST_N 2k
VTEST TEST_SRC 0 PWL({pwl([(0, 0), (TEST_RISE, 0), (TEST_RISE + 0.002, vdd)])})
RTEST TEST_SRC TEST 2k
CTEST TEST 0 5f
CRST RST_N 0 5f

* INPUT THROUGH THE 10 KOHM SOURCE
* The offset readout steps VIN about the tap 128 voltage of this same run. Its first two steps
* are not read, because tap 128 is still recovering from the charge of every reference node
* that has just moved onto it.{calibration_note(calibration_vin)}
VCONV VCONV 0 PWL({pwl(input_points(vrefn, lsb, calibration_vin))})
VDELTA DELTA 0 PWL({pwl(bracket_points())})
VMODE MODE 0 PWL({pwl([(0, 0), (BRACKET_MODE, 0), (BRACKET_MODE + INPUT_RAMP, 1)])})
BVIN VIN_SRC 0 V = v(VCONV) + v(MODE) * (v(xcore.t128) + v(DELTA) - v(VCONV))
RSRC VIN_SRC VIN 10k

* CONVERTER
XCORE {core_pins} core

* CONTROLLER
{controller}

* Trapezoidal integration took a fifth fewer time points than gear at ss_cold with the same
* codes and offset bounds. Keep reltol at 1e-4, because 2e-4 saved another 13% but turned the
* code of an input half an LSB from its threshold. The strobes and edges set their own steps,
* so a 50 ns maximum costs nothing there. ngspice cuts trtol to 1 for the whole circuit when
* there is an XSPICE device, here the controller; xtrtol=3 takes about a third off the CPU time
* with the same trim codes, codes and offset bounds at tt, ss_cold and ff_hot, and 7 lost the
* bounds at ff_hot.
.options reltol=1e-4 method=trap bypass=1 klu
.option acct
.save {saves}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
set xtrtol=3
tran 2n {STOP:.3f}u 0 50n
wrdata waves.txt {saves}
rusage all
quit
.endc
.end
"""


def calibration_note(calibration_vin):
    if calibration_vin is None:
        return ""
    return (f"\n* Calibration runs with VIN at {calibration_vin:g} V, and VIN moves to the first input"
            f"\n* at the calibration-done edge, {CAL_DONE_EDGE:g} us.")


def calibration(waves, time, threshold):
    clock = measure.column(waves, "v(clk)")
    release = measure.first_rise(time, measure.column(waves, "v(rst_n)"), threshold)
    done = measure.first_rise(time, measure.column(waves, "v(cal_done)"), threshold)
    cycles = measure.cycles_between(time, clock, release, done, threshold)
    trims = [measure.word_at(time, [measure.column(waves, f"v(tr{k}_{bit})")
                                    for bit in range(6, -1, -1)], time[-1], threshold)
             for k in range(SLICES)]
    print("# trim codes: " + " ".join(str(code) for code in trims), flush=True)
    saturated = measure.bit_at(time, measure.column(waves, "v(trim_sat)"), time[-1], threshold)
    return {"cal_cycles": cycles, "trim_sat": saturated}


def power(waves, time, threshold):
    supplies = [(measure.column(waves, f"v({name})"), measure.column(waves, f"i({name})"))
                for name in ("vdda", "vrefp", "vrefn")]
    start = CAL_DONE_EDGE * 1e-6
    stop = (CAL_DONE_EDGE + 4 * len(INPUTS_LSB)) * 1e-6
    return {"power_uw": measure.delivered_power(time, supplies, start, stop) * 1e6}


def bits(waves, time, names, when, threshold):
    return [measure.bit_at(time, measure.column(waves, name), when, threshold) for name in names]


def conversions(waves, time, threshold):
    comparators = [f"v(cmp{k})" for k in range(SLICES)]
    douts = [f"v(dout{bit})" for bit in range(7, -1, -1)]
    codes, segments, counts = [], [], []
    for index in range(len(INPUTS_LSB)):
        sample = FIRST_SAMPLE + 4 * index
        coarse = bits(waves, time, comparators[4:19], (sample + 1 - READ_BEFORE_EDGE) * 1e-6,
                      threshold)
        fine = bits(waves, time, comparators, (sample + 3 - READ_BEFORE_EDGE) * 1e-6, threshold)
        after = (sample + 3.5) * 1e-6
        if measure.bit_at(time, measure.column(waves, "v(valid)"), after, threshold) != 1:
            raise MeasureError(f"VALID is low after conversion {index}")
        codes.append(measure.word_at(time, [measure.column(waves, name) for name in douts],
                                     after, threshold))
        segments.append(sum(coarse))
        counts.append(sum(fine))
    ideal = [measure.ideal_code(0.7 + code * measure.LSB_V) for code in INPUTS_LSB]
    figures = {"code_error_lsb": measure.worst_code_error(codes, ideal),
               "overlap_margin_lsb": measure.overlap_margin(segments, counts)}
    for code, value, segment, count in zip(INPUTS_LSB, codes, segments, counts):
        figures["code_" + f"{code:g}".replace(".", "p")] = value
        print(f"# input {code} LSB: j = {segment}, t = {count}, code {value}", flush=True)
    return figures


def readout(waves, time, threshold):
    comparators = [f"v(cmp{k})" for k in range(SLICES)]
    readings = [[] for _ in range(SLICES)]
    for step in range(len(BRACKET_MV)):
        when = (LAST_CODE + 2 * (SETTLE_STEPS + step) + 2 - READ_BEFORE_EDGE) * 1e-6
        for k, bit in enumerate(bits(waves, time, comparators, when, threshold)):
            readings[k].append(bit)
    offsets, beyond = [], []
    for k, reading in enumerate(readings):
        try:
            offsets.append(measure.bracket_offset(BRACKET_MV, reading))
        except MeasureError as error:
            offsets.append(None)
            beyond.append(f"comparator {k}: {error}")
    print("# bracket bounds (mV): "
          + " ".join("beyond" if value is None else f"{value:g}" for value in offsets), flush=True)
    if beyond:
        raise MeasureError("; ".join(beyond))
    return {"trimmed_offset_mv": max(offsets)}


def read_points(waves, vdd):
    """Every figure that the waveforms give, and the reasons for those that they don't.

    The conversions are read on the schedule above, which assumes an 18-cycle calibration.
    """
    time = measure.column(waves, "time")
    threshold = vdd / 2
    figures, missing = {}, []
    for part in (calibration, power, conversions, readout):
        if part in (conversions, readout) and figures.get("cal_cycles") != CAL_EDGES:
            missing.append(f"{part.__name__}: the schedule assumes {CAL_EDGES} calibration cycles")
            continue
        try:
            figures.update(part(waves, time, threshold))
        except MeasureError as error:
            missing.append(f"{part.__name__}: {error}")
    return figures, missing


def start(command, folder, log):
    with open(folder / log, "w") as output:
        return subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)


def finish(child):
    """Wait for a child; returns its exit code and the CPU seconds that it and its own children took."""
    _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    return child.returncode, usage.ru_utime + usage.ru_stime


# MODEL ON THE SAME INPUTS

def model_codes(folder):
    """Block runs at this corner, then the model on the six inputs; writes the codes to codes.txt."""
    sys.path.insert(0, str(ROOT / "benches"))
    import slice_blocks
    from sirocco import model

    vrefn = float(os.environ.get("SIGNOFF_VREFN", "0.7"))
    vrefp = float(os.environ.get("SIGNOFF_VREFP", "1.5"))
    lsb = (vrefp - vrefn) / 256
    parameters = slice_blocks.parameters_file(env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"),
                                              env("SIGNOFF_CORNER"), folder, runs=1)
    result = model.run(parameters, [vrefn + code * lsb for code in INPUTS_LSB], folder, seed=1)
    (folder / "codes.txt").write_text(" ".join(str(code) for code in result["codes"]) + "\n")


def agreement(folder, codes):
    path = folder / "codes.txt"
    if not path.is_file():
        raise MeasureError(f"the model gave no codes; see {folder / 'model.log'}")
    words = path.read_text().split()
    try:
        model = [int(word) for word in words]
    except ValueError:
        raise MeasureError(f"unreadable model codes in {path}") from None
    if len(model) != len(INPUTS_LSB) or len(codes) != len(INPUTS_LSB):
        raise MeasureError(f"{len(model)} model codes and {len(codes)} transistor codes for "
                           f"{len(INPUTS_LSB)} inputs")
    print("# model codes: " + " ".join(str(code) for code in model), flush=True)
    return {"model_agreement_lsb": measure.worst_code_error(model, codes)}


# MEMORY SLOTS
# A convert run holds about 2.2 GB, so no more of them simulate at once than memory allows, while
# the sign-off run may start more jobs than that. A run waits for one of the slots and holds it
# until it ends; the lock goes with the process.
SLOT_GB = 2.6
SLOT_FOLDER = ROOT / "build" / "convert_slots"


def slot_count():
    given = os.environ.get("SIROCCO_CONVERT_SLOTS")
    if given:
        return max(1, int(given))
    with open("/proc/meminfo") as handle:
        total_kb = next(int(line.split()[1]) for line in handle if line.startswith("MemTotal:"))
    return max(1, min(os.cpu_count() or 1, int(total_kb / (SLOT_GB * 1e6))))


def take_slot():
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    count = slot_count()
    while True:
        for index in range(count):
            handle = open(SLOT_FOLDER / f"slot_{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle, index, count
            except BlockingIOError:
                handle.close()
        time.sleep(5)


def main(calibration_vin=None):
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder = pathlib.Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    vrefp = float(os.environ.get("SIGNOFF_VREFP", "1.5"))
    vrefn = float(os.environ.get("SIGNOFF_VREFN", "0.7"))
    if not COSIM_LIB.is_file():
        sys.exit(f"convert: {COSIM_LIB} is missing; run 'make cosim' first")

    waited = time.monotonic()
    slot, index, count = take_slot()  # held until the run ends
    print(f"# memory slot {index + 1} of {count}, after {time.monotonic() - waited:.0f} s", flush=True)

    folder.mkdir(parents=True, exist_ok=True)
    # ngbehavior=hsa and ng_nomodcheck, as in signoff's own runs, cut the expansion of the
    # kit's device subcircuits from about 270 s to 16 s.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    # The drawn pair's parallel units merged into one device of m units each (sirocco.netlist)
    try:
        merged, units, devices = netlists.write_merged(netlist, folder, "slice_pair")
    except netlists.NetlistError as error:
        sys.exit(f"convert: cannot merge the drawn pair's units: {error}")
    print(f"# drawn pair: {units} extracted MOS units simulated as {devices} devices", flush=True)
    (folder / "convert.sp").write_text(deck(header, merged, vdd, vrefp, vrefn, calibration_vin))

    # Without mismatch the model runs beside the transistors, on its own core. Its agreement is
    # judged only on the runs that calibrate at the first input.
    model_folder = None
    if not os.environ.get("SIGNOFF_SEED") and calibration_vin is None:
        model_folder = folder / "model"
        model_folder.mkdir(exist_ok=True)
        model_child = start([sys.executable, str(pathlib.Path(__file__).resolve()), "--model",
                             str(model_folder)], model_folder, "model.log")
    status, cpu = finish(start(["ngspice", "-b", "convert.sp"], folder, "ngspice.log"))
    print(f"# ngspice CPU time {cpu:.0f} s", flush=True)
    if model_folder:
        model_status, model_cpu = finish(model_child)
        print(f"# model CPU time {model_cpu:.0f} s (block runs and model, exit {model_status})", flush=True)
    if status != 0 or not (folder / "waves.txt").is_file():
        sys.exit(f"convert: ngspice failed (exit {status}); see {folder / 'ngspice.log'}")

    try:
        waves = measure.read_wrdata(folder / "waves.txt")
        if measure.column(waves, "time")[-1] < STOP * 1e-6 * 0.999:
            raise MeasureError("the transient stopped early")
    except (MeasureError, OSError) as error:
        sys.exit(f"convert: {error}")

    # A figure that can't be measured is left unprinted, so its row fails as not measured.
    figures, missing = read_points(waves, vdd)
    if model_folder:
        try:
            if model_status != 0:
                raise MeasureError(f"the model run exited with {model_status}; see {model_folder / 'model.log'}")
            codes = [figures["code_" + f"{code:g}".replace(".", "p")] for code in INPUTS_LSB]
            figures.update(agreement(model_folder, codes))
        except (MeasureError, KeyError) as error:
            missing.append(f"model_agreement: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for reason in missing:
        print(f"convert: not measured, {reason}", file=sys.stderr)


def arguments():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--calibration-vin", type=float, metavar="V",
                        help="hold VIN at V volts through calibration; no model run")
    return parser.parse_args()


if __name__ == "__main__":
    if sys.argv[1:2] == ["--model"]:
        model_codes(pathlib.Path(sys.argv[2]))
    else:
        main(arguments().calibration_vin)
