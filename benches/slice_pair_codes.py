#!/usr/bin/env python3
import slice_pair

CODES = [0, 32, 64, 96, 127]


def driver(deck_name, vdd):
    lines = slice_pair.prologue("slice_pair offsets at fixed trim codes", deck_name)
    lines += slice_pair.switches("TRACK", vdd)
    for code in CODES:
        lines += [f"let code_a = {code}", f"let code_b = {code}"]
        lines += slice_pair.set_code("A", "code_a", vdd) + slice_pair.set_code("B", "code_b", vdd)
        for side in ("a", "b"):
            lines += slice_pair.search(side, 0.0512, 11)
        lines.append(f"echo CODE {code} $&offset_a $&offset_b")
    lines += ["echo ERRORS $&errors", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    output, log_path = slice_pair.simulate(driver, "slice_pair_codes")
    rows = {int(words[1]): [float(value) for value in words[2:]]
            for words in (line.split() for line in output.splitlines()) if words[:1] == ["CODE"]}
    errors = [line.split()[1] for line in output.splitlines() if line.startswith("ERRORS")]
    if sorted(rows) != CODES or errors != ["0"]:
        slice_pair.fail(f"unmeasured strobe or offset outside +-51 mV, see {log_path}")

    for code in CODES:
        for side, value in zip("ab", rows[code]):
            print(f"offset_{side}_code{code}_mv = {value * 1e3:.3f}")
    steps = [(rows[127][index] - rows[0][index]) / 127 for index in range(2)]
    print(f"trim_step_mv = {min(steps) * 1e3:.3f}")


if __name__ == "__main__":
    main()
