#!/usr/bin/env python3
"""Types out xschem/gain_divider.sch, the unit-resistor feedback divider of the buffer."""
from pathlib import Path

from schematic_writer import Schematic

RANGE_SWITCH_UM = 160  # 0.05% of the 52 kOhm lower half at ss_hot
BYPASS_SWITCH_UM = 10  # carries no DC current, only the INN gate charge


def half(sheet, tag, top, bottom, x):
    for string in range(2):
        nets = [top] + [f"{tag}{string}_{n}" for n in range(1, 4)] + [bottom]
        for n in range(4):
            sheet.unit(f"R{tag}{string}{n}", x + 120 * string, 100 * n, nets[n], nets[n + 1])


def main():
    sheet = Schematic(Path(__file__).name)
    sheet.text(-400, -660, "Each half is two strings of four unit strips (2R). Gain 2: RANGE_ON high, BYPASS_ON low.")
    sheet.text(-400, -630, "Gain 1: BYPASS_ON high and RANGE_ON low, so no current flows through the bypass switch.")
    sheet.ports(["OUT", "FB", "RANGE_ON", "BYPASS_ON", "VSS"], inputs=("RANGE_ON", "BYPASS_ON"))

    # UPPER AND LOWER HALVES
    half(sheet, "U", "OUT", "FB", 0)
    half(sheet, "D", "FB", "BOT", 400)
    sheet.text(0, 380, "upper half, OUT to FB")
    sheet.text(400, 380, "lower half, FB to BOT")

    # SWITCHES
    sheet.nmos("MRANGE", 800, 100, "BOT", "RANGE_ON", "VSS", RANGE_SWITCH_UM, 32)
    sheet.text(860, 60, "range switch, 0.05% of the lower half")
    sheet.nmos("MBYPASS", 800, -200, "OUT", "BYPASS_ON", "FB", BYPASS_SWITCH_UM, 2)
    sheet.text(860, -240, "bypass for gain 1, no DC current")
    sheet.wire_load("CWFB", 1100, -200, "FB", "20f")
    sheet.text(1140, -200, "wire estimate: 200 um")

    sheet.write(Path(__file__).with_name("gain_divider.sch"))


if __name__ == "__main__":
    main()
