#!/usr/bin/env python3

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import slice_blocks as blocks  # noqa: E402

TRIM_TEMP = 27
TEMPERATURES = {"cold": -40, "hot": 125}
FIELDS = ["code", "room", "cold", "hot", "errors"]


def body():
    lines = [f"option temp={TRIM_TEMP}"]
    lines += blocks.calibration()
    lines += blocks.set_code("code")
    lines += blocks.search("room", blocks.LEVEL_MID, "0", "0.0016", 6)

    # No recalibration: the code found at 27 C stays set.
    for field, temp in TEMPERATURES.items():
        lines.append(f"option temp={temp}")
        lines += blocks.search(field, blocks.LEVEL_MID, "0", "0.0064", 8)
    return lines


def main():
    rows = blocks.run_slices("drift", body(), FIELDS)

    def worst(field):
        return max(abs(row[field]) for row in rows) * 1e3

    print(f"offset_room_mv = {worst('room'):.3f}")
    for field in TEMPERATURES:
        print(f"offset_{field}_mv = {worst(field):.3f}")
    print(f"offset_mv = {max(worst(field) for field in TEMPERATURES):.3f}")


if __name__ == "__main__":
    main()
