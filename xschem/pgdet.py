#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pgdet.py                types out the power-good detector schematic
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

from sheet import NMOS_PINS, PMOS_PINS, header, mos, two_pin

HV_NMOS = "sg13g2_pr/sg13_hv_nmos.sym"
HV_PMOS = "sg13g2_pr/sg13_hv_pmos.sym"
CMIM    = "sg13g2_pr/cap_cmim.sym"
CPARA   = "sg13g2_pr/cap_cpara.sym"

PORTS = [
    ("iopin", "vstore"),
    ("ipin",  "pd"),
    ("opin",  "pg"),
    ("iopin", "vss"),
]

SINK_SEGMENTS = 5
SINK_LENGTH   = 30

# ---------------------------------------------------------------------------
# Devices: name, symbol, (d, g, s, b) or (top, bottom), size, reason
# ---------------------------------------------------------------------------

def devices():
    rows = [
        # power-down input
        ("M1",  HV_NMOS, ("pd", "pdn", "vss", "vss"),       (0.3, 20),  "pd pull-down, gate on pdn: holds a\nfloating pd low while awake and is\noff once pd is driven past the\nSchmitt, so power-down sees leakage"),
        ("M2",  HV_PMOS, ("ipm", "pd", "vstore", "vstore"), (0.3, 1),   "pd Schmitt, minimum width,\nno static current"),
        ("M3",  HV_PMOS, ("pdn", "pd", "ipm", "vstore"),    (0.3, 1),   ""),
        ("M4",  HV_PMOS, ("vss", "pdn", "ipm", "vstore"),   (0.3, 1),   "pd Schmitt feedback"),
        ("M5",  HV_NMOS, ("inm", "pd", "vss", "vss"),       (0.3, 1),   ""),
        ("M6",  HV_NMOS, ("pdn", "pd", "inm", "vss"),       (0.3, 1),   ""),
        ("M7",  HV_NMOS, ("vstore", "pdn", "inm", "vss"),   (0.3, 1),   "pd Schmitt feedback"),
        ("M8",  HV_PMOS, ("pdi", "pdn", "vstore", "vstore"), (0.3, 1),  "pd buffer"),
        ("M9",  HV_NMOS, ("pdi", "pdn", "vss", "vss"),      (0.3, 1),   ""),

        # threshold stack and comparator
        ("M10", HV_PMOS, ("h", "pdi", "vstore", "vstore"),  (0.3, 1),   "stack enable, a few mV at 50 nA"),
        ("M11", HV_PMOS, ("x", "x", "h", "vstore"),         (1.25, 6), "threshold diode: W/L sets vrise,\n1.35 V at tt"),
        ("M14", HV_PMOS, ("xb", "x", "h", "vstore"),        (0.6, 12), "hysteresis diode, 0.24 x M11 once\npg is high: sets vfall. Long, so that\nits mismatch stays small"),
        ("M15", HV_PMOS, ("x", "yb", "xb", "vstore"),       (0.3, 0.5), "hysteresis switch. It feeds x\ndirectly, so the hysteresis acts\nwithin ns of pg rising"),
        ("M12", HV_PMOS, ("y", "x", "vstore", "vstore"),    (0.6, 6),  "comparator load, mirrors the stack\ncurrent x 0.48. Source on vstore, not h,\nso y held high in power-down\ncannot feed M11 backwards"),
        ("M13", HV_NMOS, ("y", "x", "vss", "vss"),          (1.25, 6), "comparator input: trips when its\ncurrent passes the mirrored load"),
        ("M17", HV_NMOS, ("x", "pdi", "vss", "vss"),        (0.3, 0.5), "clears x in power-down"),
        ("M18", HV_PMOS, ("y", "pdn", "vstore", "vstore"),  (0.3, 0.5), "holds pg low in power-down"),

        # pg Schmitt
        ("M19", HV_PMOS, ("pu", "y", "vstore", "vstore"),   (0.3, 1),   "pg Schmitt: pg rises only once y is\nwell below mid-rail and falls only\nwell above, so the rail dip as the\nswitch closes cannot flip it back"),
        ("M23", HV_PMOS, ("pg", "y", "pu", "vstore"),       (0.3, 1),   ""),
        ("M24", HV_PMOS, ("vss", "pg", "pu", "vstore"),     (0.3, 1),   "pg Schmitt feedback"),
        ("M20", HV_NMOS, ("pn", "y", "vss", "vss"),         (0.3, 1),   ""),
        ("M25", HV_NMOS, ("pg", "y", "pn", "vss"),          (0.3, 1),   ""),
        ("M26", HV_NMOS, ("vstore", "pg", "pn", "vss"),     (0.3, 1),   "pg Schmitt feedback"),

        # hysteresis drive
        ("M21", HV_PMOS, ("yb", "pg", "vstore", "vstore"),  (0.3, 0.5), "switches with pg"),
        ("M22", HV_NMOS, ("yb", "pg", "vss", "vss"),        (0.3, 0.5), ""),
    ]

    # sink segments, gates on pdn so that pd cuts the bias
    chain = ["x"] + [f"sink{k}" for k in range(1, SINK_SEGMENTS)] + ["vss"]
    for k in range(SINK_SEGMENTS):
        reason = "sink, 5 x 30 um segments, gate on\nthe rail: outruns M11 below threshold" if k == 0 else ""
        rows.append((f"MS{k + 1}", HV_NMOS, (chain[k], "pdn", chain[k + 1], "vss"), (0.3, SINK_LENGTH), reason))

    rows += [
        ("C4", CMIM,  ("vstore", "y"), (2, 2),  "kick: holds y up on a 1 V/us ramp,\n0.06 nA on the 10 mV/us ramp"),
        ("C5", CMIM,  ("pd", "vss"),   (6, 6),  "holds a floating pd near vss while the\nrail rises, against the Schmitt gates'\ncoupling to vstore, until M1 takes over"),
        ("C1", CPARA, ("x", "vss"),    2,       "wire load"),
        ("C2", CPARA, ("y", "vss"),    2,       "wire load"),
        ("C3", CPARA, ("pg", "vss"),   5,       "wire load to loadsw"),
    ]
    return rows


# ---------------------------------------------------------------------------
# Schematic text
# ---------------------------------------------------------------------------

def schematic():
    lines = header("pgdet.sch: power-good detector (generated by pgdet.py)", -520)
    number = 1
    for index, (kind, net) in enumerate(PORTS):
        lines.append(f"C {{devices/{kind}.sym}} -100 {-440 + 40 * index} 0 0 {{name=p{number} lab={net}}}")
        number += 1

    for index, (name, symbol, nets, size, reason) in enumerate(devices()):
        x = 200 + 520 * (index % 4)
        y = -300 + 220 * (index // 4)
        if symbol in (HV_NMOS, HV_PMOS):
            width, length = size
            pins = PMOS_PINS if symbol == HV_PMOS else NMOS_PINS
            number = mos(lines, number, symbol, name, x, y, nets, (width, length, 1, Path(symbol).stem), pins)
        else:
            if symbol == CMIM:
                width, length = size
                lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} model=cap_cmim w={width:g}u "
                             f"l={length:g}u m=1 spiceprefix=X}}")
            else:
                lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} model=cparasitic C={size:g}f "
                             f"spiceprefix=X}}")
            number = two_pin(lines, number, x, y, nets)
        if reason:
            lines.append(f"T {{{reason}}} {x + 60} {y - 40} 0 0 0.2 0.2 {{}}")

    notes = [
        "x sits at vss while the sink outruns the PMOS diode M11, and follows the rail once M11 wins.",
        "M13 then overtakes the mirrored load M12 and pg rises. Once pg is high M14 joins M11 on x, so",
        "M11 and its mirror carry 0.81 of the sink current, and pg holds until the rail drops by about",
        "7%. The sink's long channels settle in microseconds, so the hysteresis is applied on the diode",
        "side and the Schmitt on y rides out the dip of the rail when the load switch closes.",
        "pd high opens M10, clears x, holds y at vstore and turns off the sink.",
    ]
    top = -300 + 220 * ((len(devices()) + 3) // 4) + 60
    for index, note in enumerate(notes):
        lines.append(f"T {{{note}}} -120 {top + 40 * index} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("pgdet.sch")
    target.write_text(schematic())
