#!/usr/bin/env python3
"""Types out xschem/r2r_core.sch, the R-2R ladder of unit strips with its switches."""
from pathlib import Path

from schematic_writer import Schematic

BITS = 8
REF_FINGER_UM = 2.8  # 0.13% of R at ss_hot for the MSB, body effect at the 1.2 V source included
GND_FINGER_UM = 1.2  # 0.09% of R at ss_hot for the MSB


def main():
    sheet = Schematic(Path(__file__).name)
    sheet.text(-400, -660, "Every leg is an exact multiple of the unit, switches included: switch fingers halve from each leg to the next lower one.")
    sheet.text(-400, -630, "2R is always two unit strips in series. L = 0.6 um because the gates see the drive rail.")

    names = (["VREF", "OUT"] + [f"REF_ON{k}" for k in range(BITS)]
             + [f"GND_ON{k}" for k in range(BITS)] + ["VDRV", "VSS"])
    sheet.ports(names, outputs=("OUT",), inputs=names[2:2 + 2 * BITS])

    # LEGS AND SERIES UNITS
    for k in range(BITS):
        x = 2000 - 240 * k
        node = "OUT" if k == BITS - 1 else f"N{k}"
        fingers = 2 ** k
        sheet.nmos(f"MREF{k}", x, -300, "VREF", f"REF_ON{k}", f"L{k}", fingers * REF_FINGER_UM, fingers)
        sheet.nmos(f"MGND{k}", x, -100, f"L{k}", f"GND_ON{k}", "VSS", fingers * GND_FINGER_UM, fingers)
        sheet.unit(f"RLEGA{k}", x + 120, 100, f"L{k}", f"M{k}")
        sheet.unit(f"RLEGB{k}", x + 120, 200, f"M{k}", node)
        sheet.text(x - 40, 260, f"leg {k}: {fingers} finger(s) a side")
        if k > 0:
            sheet.unit(f"RSER{k}", x + 40, 400, node, f"N{k - 1}")
        sheet.wire_load(f"CW{k}", x + 200, 400, node, "20f" if node == "OUT" else "10f")
    sheet.text(1960, 460, "wire estimate: 100 um a node, 200 um on OUT")

    # TERMINATION
    # an always-on copy of the LSB ground switch keeps the lowest node at exactly 2R
    x = 2000 - 240 * BITS
    sheet.nmos("MTERM", x, -100, "LT", "VDRV", "VSS", GND_FINGER_UM, 1)
    sheet.unit("RTERMA", x + 120, 100, "LT", "MT")
    sheet.unit("RTERMB", x + 120, 200, "MT", "N0")
    sheet.text(x - 40, 260, "terminating 2R, copy of the LSB ground switch")

    # DUMMIES
    sheet.unit("RDUM0", x - 120, 150, "VSS", "VSS")
    sheet.unit("RDUM1", 2300, 150, "VSS", "VSS")
    sheet.text(x - 200, 320, "dummy strips at both ends of the array")

    sheet.write(Path(__file__).with_name("r2r_core.sch"))


if __name__ == "__main__":
    main()
