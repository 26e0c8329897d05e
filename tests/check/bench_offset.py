"""Cross-check of the latch offset arithmetic and the Monte Carlo sigma."""

import os
import re
import subprocess
import sys

import numpy as np
from scipy import stats

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "bench")
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech",
                   "ngspice", "models", "sg13g2_moslv_mismatch.lib")
TOLERANCE = 1e-6

# Devices of the schematic case by side and role, with type, W and L in um
DEVICES = {
    "Q": {"pulldown": ("xpair.xnq", "nmos", 0.5), "dummy": ("xpair.xdq", "nmos", 0.5),
          "reset": ("xrq", "nmos", 0.3), "access": ("xaq", "nmos", 0.3),
          "upper": ("xpxq", "pmos", 0.3), "lower": ("xprq", "pmos", 0.3)},
    "QB": {"pulldown": ("xpair.xnqb", "nmos", 0.5), "dummy": ("xpair.xdqb", "nmos", 0.5),
           "reset": ("xrqb", "nmos", 0.3), "access": ("xaqb", "nmos", 0.3),
           "upper": ("xpxqb", "pmos", 0.3), "lower": ("xprqb", "pmos", 0.3)},
}
LENGTH = 0.13


def kit_coefficients():
    text = open(KIT).read()
    result = {}
    for kind in ("nmos", "pmos"):
        for key, name in (("vt", "delvto"), ("beta", "factuo"), ("w", "dw"), ("l", "dl")):
            match = re.search(rf"sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)", text)
            result[(kind, key)] = float(match.group(1))
    return result


def operating_point():
    point = {}
    for line in open(os.path.join(CASES, "meta_tt.txt")):
        match = re.match(r"@n\.xdut\.(\S+)\.nsg13_lv_[np]mos\[(\w+)\]\s*=\s*(\S+)", line)
        if match:
            point.setdefault(match.group(1), {})[match.group(2)] = abs(float(match.group(3)))
    return point


def hand_offset(point, coefficients):
    forward, output, shares = {}, {}, {}
    for side, roles in DEVICES.items():
        upper = point[roles["upper"][0]]
        lower = point[roles["lower"][0]]
        conductance_upper = upper["gds"]
        conductance_lower = lower["gm"] + lower["gmb"] + lower["gds"]
        total = conductance_upper + conductance_lower
        shares[side] = {"upper": conductance_lower / total, "lower": conductance_upper / total}
        pulldown = point[roles["pulldown"][0]]
        access = point[roles["access"][0]]
        forward[side] = pulldown["gm"] + shares[side]["upper"] * upper["gm"]
        output[side] = (pulldown["gds"] + point[roles["reset"][0]]["gds"] + point[roles["dummy"][0]]["gds"]
                        + access["gm"] + access["gmb"] + access["gds"]
                        + shares[side]["lower"] * lower["gds"])

    # Shift of v(q) - v(qb) for a unit current into each node
    matrix = np.array([[output["Q"], forward["Q"]], [forward["QB"], output["QB"]]])
    weights = {}
    for index, side in enumerate(("Q", "QB")):
        source = np.zeros(2)
        source[index] = 1.0
        shift = np.linalg.solve(matrix, source)
        weights[side] = shift[0] - shift[1]

    terms = {"all": 0.0, "vt": 0.0, "pair": 0.0}
    pair = 0.0
    for side, roles in DEVICES.items():
        for role, (name, kind, width) in roles.items():
            area = np.sqrt(width * LENGTH)
            gain = abs(weights[side]) * shares[side].get(role, 1.0)
            values = point[name]
            vt = gain * values["gm"] * coefficients[(kind, "vt")] / area
            beta = gain * values["ids"] * coefficients[(kind, "beta")] / area
            dw = gain * values["ids"] * coefficients[(kind, "w")] / (width * 1e-6)
            dl = gain * values["ids"] * coefficients[(kind, "l")] / (LENGTH * 1e-6)
            terms["all"] += vt ** 2 + beta ** 2 + dw ** 2 + dl ** 2
            terms["vt"] += vt ** 2
            if role == "pulldown":
                terms["pair"] += vt ** 2
                pair += (coefficients[(kind, "vt")] / area) ** 2
    g = (forward["Q"] + forward["QB"] - output["Q"] - output["QB"]) / 2
    return {"all": np.sqrt(terms["all"]), "vt": np.sqrt(terms["vt"]), "pair": np.sqrt(terms["pair"]),
            "pelgrom": np.sqrt(pair), "g": g}


def tcl_figures(offsets):
    script = f"""
set root {{{ROOT}}}
foreach file {{spice cellnet offset latch sigma}} {{ source [file join $root bench $file.tcl] }}
set handle [open [file join $root tests cases bench cell_schematic.spice]]
set devices [cellnet::devices [read $handle]]
close $handle
set handle [open [file join $root tests cases bench meta_tt.txt]]
set points [latch::points [read $handle] $devices]
close $handle
set budget [offset::budget [cellnet::roles $devices] $points [offset::coefficients {{{KIT}}}]]
set terms [dict get $budget terms]
puts "all [offset::total $terms]"
puts "vt [offset::total $terms vt]"
puts "pair [offset::total $terms vt pulldown]"
puts "pelgrom [offset::pair $terms]"
puts "g [dict get $budget g]"
set deviation [sigma::deviation {{{' '.join(repr(value) for value in offsets)}}}]
lassign [sigma::interval $deviation {len(offsets)} 0.99] low high
puts "sigma $deviation"
puts "low $low"
puts "high $high"
puts "chisquare [sigma::chisquare 39 0.995]"
"""
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    return {name: float(value) for name, value in (line.split() for line in result.stdout.splitlines())}


def main():
    if not os.path.isfile(KIT):
        print(f"the kit's mismatch file is missing ({KIT}), set PDK_ROOT")
        return 1
    offsets = [float(line) for line in open(os.path.join(CASES, "offsets_tt.txt"))
               if line.strip() and not line.startswith("#")]
    if len(offsets) != 40:
        print(f"expected 40 offsets, found {len(offsets)}")
        return 1
    print("computing the hand offset and the sigma with numpy and scipy")
    hand = hand_offset(operating_point(), kit_coefficients())
    deviation = float(np.std(offsets, ddof=1))
    freedom = len(offsets) - 1
    expected = dict(hand)
    expected["sigma"] = deviation
    expected["low"] = deviation * np.sqrt(freedom / stats.chi2.ppf(0.995, freedom))
    expected["high"] = deviation * np.sqrt(freedom / stats.chi2.ppf(0.005, freedom))
    expected["chisquare"] = stats.chi2.ppf(0.995, freedom)

    print("running the Tcl procedures on the same inputs")
    found = tcl_figures(offsets)
    failures = 0
    for name, value in expected.items():
        error = abs(found[name] - value) / abs(value)
        verdict = "ok" if error <= TOLERANCE else "MISMATCH"
        print(f"{name:10s} numpy {value:.8g}  tcl {found[name]:.8g}  {verdict}")
        failures += error > TOLERANCE

    # The pair alone is sqrt(2) 3.9 mV um over sqrt(0.5 x 0.13 um2)
    pelgrom = np.sqrt(2) * 3.9e-3 / np.sqrt(0.5 * 0.13)
    if abs(hand["pelgrom"] - pelgrom) / pelgrom > TOLERANCE:
        print(f"pair Pelgrom figure {hand['pelgrom']} differs from {pelgrom}")
        failures += 1
    print(f"{failures} mismatches")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
