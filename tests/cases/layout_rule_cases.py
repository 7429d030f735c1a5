#!/usr/bin/env python3
"""Small drawn cases for layout/check_rules.py; a name ending in _pass or _fail is the verdict expected."""

import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def polygon(self, layer, points):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))

    # substrate tie of 1 um square, centred on (x, y)
    def tie(self, x, y, contact=True):
        self.rect(ACTIV, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        self.rect(PSD, x - 0.7, y - 0.7, x + 0.7, y + 0.7)
        if contact:
            self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            self.rect(METAL1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # a line of width `wide` and a narrow one beside it, together for `run` um, `space` apart
    def pair(self, layer, wide, space, run, narrow):
        self.rect(layer, 0, 0, run + 2, wide)
        self.rect(layer, 1, wide + space, run + 1, wide + space + narrow)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


def latchup_cases():
    cases = []

    case = Case("tie_near_pass")
    case.rect(ACTIV, 0, 0, 2, 1)
    case.tie(15, 0.5)
    cases.append(case)

    case = Case("tie_far_fail")
    case.rect(ACTIV, 0, 0, 2, 1)
    case.tie(23, 0.5)
    cases.append(case)

    # The kit's own LU.b passes this strip, because it flags only N+ areas wholly out of reach.
    case = Case("tie_strip_end_fail")
    case.rect(ACTIV, 0, 0, 40, 1)
    case.tie(-2, 0.5)
    cases.append(case)

    case = Case("tie_strip_both_ends_pass")
    case.rect(ACTIV, 0, 0, 36, 1)
    case.tie(-2, 0.5)
    case.tie(38, 0.5)
    cases.append(case)

    case = Case("tie_uncontacted_fail")
    case.rect(ACTIV, 0, 0, 2, 1)
    case.tie(10, 0.5, contact=False)
    cases.append(case)

    # the far corner of the N+ square 19.8 um from the tie's corner along the diagonal passes,
    # 20.2 um fails
    for distance, verdict in [(19.8, "pass"), (20.2, "fail")]:
        case = Case(f"tie_diagonal_{distance:g}_{verdict}".replace(".", "p"))
        case.rect(ACTIV, -0.2, -0.2, 0, 0)
        offset = round(distance / math.sqrt(2) + 0.3, 3)
        case.tie(offset, offset)
        cases.append(case)

    case = Case("tie_pmos_in_well_pass")
    case.rect(NWELL, -1, -1, 5, 3)
    case.rect(ACTIV, 0, 0, 2, 1)
    case.rect(PSD, -0.2, -0.2, 2.2, 1.2)
    case.rect(ACTIV, 3, 0, 4, 1)
    case.tie(60, 0.5)
    cases.append(case)

    case = Case("tie_ntap_outside_well_fail")
    case.rect(NWELL, -1, -1, 5, 3)
    case.rect(ACTIV, 5.5, 0, 6.5, 1)
    case.tie(60, 0.5)
    cases.append(case)

    return cases


def spacing_cases():
    cases = []

    for name, layer, wide, space, run, narrow in [
            ("m1_wide_close_fail", METAL1, 0.5, 0.2, 2.0, 0.2),
            ("m1_wide_spaced_pass", METAL1, 0.5, 0.22, 2.0, 0.2),
            ("m1_wide_short_run_pass", METAL1, 0.5, 0.2, 0.9, 0.2),
            ("m1_narrow_close_pass", METAL1, 0.3, 0.2, 2.0, 0.2),
            ("m2_wide_close_fail", METAL2, 0.5, 0.22, 2.0, 0.2),
            ("m2_wide_spaced_pass", METAL2, 0.5, 0.24, 2.0, 0.2),
            ("m2_narrow_close_pass", METAL2, 0.39, 0.22, 2.0, 0.2),
            ("m4_wide_close_fail", METAL4, 0.6, 0.23, 3.0, 0.2),
            ("m5_wide_close_fail", METAL5, 0.6, 0.23, 3.0, 0.2),
            ("m3_very_wide_close_fail", METAL3, 12.0, 0.5, 12.0, 0.5),
            ("m3_very_wide_spaced_pass", METAL3, 12.0, 0.6, 12.0, 0.5),
            ("m3_very_wide_short_run_pass", METAL3, 12.0, 0.5, 9.0, 0.5),
            ("tm2_wide_close_fail", TOPMETAL2, 6.0, 4.0, 60.0, 2.0),
            ("tm2_wide_spaced_pass", TOPMETAL2, 6.0, 5.0, 60.0, 2.0),
            ("tm2_wide_short_run_pass", TOPMETAL2, 6.0, 4.0, 40.0, 2.0),
            ("tm2_narrow_close_pass", TOPMETAL2, 5.0, 4.0, 60.0, 2.0)]:
        case = Case(name)
        case.pair(layer, wide, space, run, narrow)
        cases.append(case)

    # a narrow arm folded back along its own wide line is one polygon and still counts
    case = Case("m1_folded_arm_fail")
    case.polygon(METAL1, [(0, 0), (3, 0), (3, 0.7), (0.2, 0.7), (0.2, 0.9), (3, 0.9), (3, 1.1),
                          (0, 1.1)])
    cases.append(case)

    # two wide lines end to end have no parallel run
    case = Case("m2_wide_end_to_end_pass")
    case.rect(METAL2, 0, 0, 3, 0.8)
    case.rect(METAL2, 3.22, 0, 6, 0.8)
    cases.append(case)

    return cases


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for case in latchup_cases() + spacing_cases():
        case.write(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
