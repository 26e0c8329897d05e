"""Second reader of the eval and pair responses."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "eval")
SCRIPT = os.path.join(ROOT, "bench", "ones.tcl")
ROWS = 8
COLUMNS = 8
WIDTH = ROWS * COLUMNS
MIRRORED = [1, 3, 5, 7]
COUNT_TOLERANCE = 1e-3
HD_LIMIT = 4.0

# Fixture sets at tt with three samples, None for a set that must pass
EXPECTED = {
    "good": None,
    "ones_off_by_one": "ones_fraction",
    "response_short": "63 characters",
    "response_missing": "no response line",
    "response_twice": "2 response lines",
    "response_garbled": "other than 0 and 1",
    "fraction_missing": "no ones_fraction",
    "fraction_garbled": "not a number",
    "hd_off_by_one": "hd_percent",
    "sample_missing": "tt_sample_2",
    "sample_extra": "4 run folders",
    "sample_renamed": "tt_sample_2",
    "hd_halved": "standard errors",
    "hd_high_inside": None,
    "hd_high_past": "standard errors",
    "hd_low_inside": None,
    "hd_low_past": "standard errors",
}


class Rejected(Exception):
    pass


def run_folders(spec, bench, corner, samples):
    parent = os.path.join(spec, bench)
    if not os.path.isdir(parent):
        raise Rejected(f"no run folder in {parent}")
    found = []
    for name in os.listdir(parent):
        match = re.fullmatch(r"(.+)_sample_\d+", name)
        if match and match.group(1) == corner and os.path.isdir(os.path.join(parent, name)):
            found.append(name)
    if not found:
        raise Rejected(f"no run folder of corner {corner} in {parent}")
    wanted = [f"{corner}_sample_{index}" for index in range(1, samples + 1)]
    missing = [name for name in wanted if name not in found]
    if len(found) != samples or missing:
        raise Rejected(f"{parent}: {len(found)} run folders of corner {corner}, expected {samples}"
                       + (f", {', '.join(missing)} missing" if missing else ""))
    return [os.path.join(parent, name) for name in wanted]


def read_log(folder):
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise Rejected(f"{folder} has no command.log")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def response(text, word):
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [word]]
    if not lines:
        raise Rejected(f"no {word} line")
    if len(lines) > 1:
        raise Rejected(f"{len(lines)} {word} lines")
    if len(lines[0]) != 2:
        raise Rejected(f"{word} line is not '{word} BITS'")
    bits = lines[0][1]
    if len(bits) != WIDTH:
        raise Rejected(f"{word} has {len(bits)} characters, expected {WIDTH}")
    codes = np.frombuffer(bits.encode(), dtype=np.uint8) - ord("0")
    if np.any(codes > 1):
        raise Rejected(f"{word} holds a character other than 0 and 1: '{bits}'")
    return codes.astype(np.int64)


def figure(text, name):
    values = [match.group(1) for match in
              re.finditer(rf"^\s*{name}\s*=\s*(.*?)\s*$", text, flags=re.MULTILINE)]
    if not values:
        raise Rejected(f"no {name} figure")
    if len(values) > 1:
        raise Rejected(f"{len(values)} {name} figures")
    try:
        value = float(values[0])
    except ValueError:
        raise Rejected(f"{name} is not a number: '{values[0]}'") from None
    if not np.isfinite(value):
        raise Rejected(f"{name} is not a number: '{values[0]}'")
    return value


def agree(name, value, count, scale):
    if abs(value * scale - count) > COUNT_TOLERANCE:
        raise Rejected(f"{name} = {value:g} gives {value * scale:.6g} counts, the responses hold {count}")


def read_runs(spec, corner, samples):
    if not os.path.isdir(spec):
        raise Rejected(f"no spec folder {spec}")
    eval_folders = run_folders(spec, "eval", corner, samples)
    pair_folders = run_folders(spec, "pair", corner, samples)

    # Read every log, then count with numpy
    responses, fractions, firsts, seconds, hds = [], [], [], [], []
    for folder in eval_folders:
        try:
            text = read_log(folder)
            responses.append(response(text, "response"))
            fractions.append(figure(text, "ones_fraction"))
        except Rejected as error:
            raise Rejected(f"{folder}: {error}") from None
    for folder in pair_folders:
        try:
            text = read_log(folder)
            firsts.append(response(text, "response_a"))
            seconds.append(response(text, "response_b"))
            hds.append(figure(text, "hd_percent"))
        except Rejected as error:
            raise Rejected(f"{folder}: {error}") from None
    responses = np.array(responses)
    firsts = np.array(firsts)
    seconds = np.array(seconds)
    hds = np.array(hds)

    ones = responses.sum(axis=1)
    for folder, value, count in zip(eval_folders, fractions, ones):
        try:
            agree("ones_fraction", value, int(count), WIDTH)
        except Rejected as error:
            raise Rejected(f"{folder}: {error}") from None
    differing = (firsts != seconds).sum(axis=1)
    for folder, value, count in zip(pair_folders, hds, differing):
        try:
            agree("hd_percent", value, int(count), WIDTH / 100)
        except Rejected as error:
            raise Rejected(f"{folder}: {error}") from None
    return responses, firsts, seconds, hds


def statistics(responses, firsts, seconds, hds):
    count = len(responses)
    grid = responses.reshape(count, ROWS, COLUMNS)
    mirrored = np.isin(np.arange(COLUMNS), MIRRORED)
    plain = grid[:, :, ~mirrored].mean(axis=(1, 2))
    flipped = grid[:, :, mirrored].mean(axis=(1, 2))
    edge = np.isin(np.arange(COLUMNS), [0, COLUMNS - 1])
    outer = grid[:, :, edge].mean(axis=(1, 2))
    inner = grid[:, :, ~edge].mean(axis=(1, 2))
    per_column = grid.mean(axis=1)
    per_row = grid.mean(axis=2)

    def summary(values):
        return values.mean(axis=0), values.std(axis=0, ddof=1) / np.sqrt(count)

    p = np.concatenate([firsts, seconds]).mean()
    hd_mean, hd_error = summary(hds)
    expected = 200 * p * (1 - p)
    distance = hd_mean - expected
    units = distance / hd_error if hd_error > 0 else (0.0 if distance == 0 else np.copysign(np.inf, distance))
    return {"unmirrored": summary(plain), "mirrored": summary(flipped),
            "difference": summary(flipped - plain), "edge": summary(outer), "inner": summary(inner),
            "edge difference": summary(outer - inner), "column": summary(per_column),
            "row": summary(per_row), "hd": (hd_mean, hd_error), "p": p, "expected": expected,
            "units": units}


def check(spec, corner, samples):
    result = statistics(*read_runs(spec, corner, samples))
    if abs(result["units"]) > HD_LIMIT:
        raise Rejected(f"{os.path.join(spec, 'pair')}: mean hd {result['hd'][0]:.4f} % is "
                       f"{result['units']:.2f} standard errors from 2p(1-p) = "
                       f"{result['expected']:.4f} %, the limit is {HD_LIMIT:g}")
    return result


def show(result):
    for kind in ("column", "row"):
        means, errors = result[kind]
        print(f"{kind:8s} " + " ".join(f"{value:.4f}" for value in means))
        print(f"{'se':8s} " + " ".join(f"{value:.4f}" for value in errors))
    for name in ("unmirrored", "mirrored", "difference", "edge", "inner", "edge difference"):
        print(f"{name:12s} {result[name][0]:+.6f} se {result[name][1]:.6f}")
    print(f"mean hd {result['hd'][0]:.4f} % se {result['hd'][1]:.4f}, "
          f"2p(1-p) {result['expected']:.4f} % at p {result['p']:.6f}, {result['units']:.2f} se")


# Read the rows of the Tcl script's tables, keyed by table and label
def tcl_tables(spec, samples):
    finished = subprocess.run(["tclsh", SCRIPT, spec, "-samples", str(samples)],
                              capture_output=True, text=True)
    if finished.returncode != 0:
        raise Rejected(f"ones.tcl failed on {spec}: {finished.stderr.strip()}")
    tables, table = {}, None
    for line in finished.stdout.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] in ("columns", "edges", "column", "row", "pair"):
            table = fields[0]
        elif line.startswith("mean hd"):
            tables[(table, "mean hd")] = [float(value) for value in fields[2:4]]
        elif table and re.fullmatch(r"\d|unmirrored|mirrored|edge|inner|difference|2p\(1-p\)", fields[0]):
            tables[(table, fields[0])] = [float(value) for value in fields[1:3]
                                          if re.fullmatch(r"[-+.\d]+", value)]
    return tables


# Count the entries of the Tcl tables that differ from numpy past their printed digits
def compare(spec, samples, result):
    tables = tcl_tables(spec, samples)
    expected = {("columns", name): result[name] for name in ("unmirrored", "mirrored", "difference")}
    expected.update({("edges", "edge"): result["edge"], ("edges", "inner"): result["inner"],
                     ("edges", "difference"): result["edge difference"]})
    for kind in ("column", "row"):
        for index in range(8):
            expected[(kind, str(index))] = (result[kind][0][index], result[kind][1][index])
    expected[("pair", "mean hd")] = result["hd"]
    expected[("pair", "2p(1-p)")] = (result["expected"],)
    wrong = 0
    for key, values in expected.items():
        found = tables.get(key, [])
        digits = 1e-4 if key[0] == "pair" else 1e-6
        if len(found) < len(values) or any(abs(a - b) > digits for a, b in zip(found, values)):
            print(f"  tcl {key[0]} {key[1]} reads {found}, numpy {[float(value) for value in values]}")
            wrong += 1
    return wrong


def self_test():
    failures = 0
    print("reading the fixture sets in tests/cases/eval with numpy")
    for case, reason in EXPECTED.items():
        spec = os.path.join(CASES, case)
        try:
            result = check(spec, "tt", 3)
        except Rejected as error:
            message = str(error)
            good = reason is not None and reason in message and spec in message
            print(f"{case}: rejected ({message}){'' if good else '  WRONG'}")
            failures += not good
            continue
        if reason is not None:
            print(f"{case}: passed  WRONG, expected a rejection for {reason}")
            failures += 1
            continue
        wrong = compare(spec, 3, result)
        print(f"{case}: passed, {wrong} entries of the Tcl tables differ from numpy")
        failures += wrong > 0

    # Other corners and counts of the good set
    spec = os.path.join(CASES, "good")
    for corner, samples, reason in (("ff_hot", 3, "no run folder of corner ff_hot"),
                                    ("ss_cold", 3, "1 run folders"),
                                    ("tt", 2, "expected 2"), ("tt", 4, "expected 4, tt_sample_4 missing")):
        try:
            check(spec, corner, samples)
            print(f"good at {corner} with {samples} samples: passed  WRONG")
            failures += 1
        except Rejected as error:
            good = reason in str(error)
            print(f"good at {corner} with {samples} samples: rejected ({error}){'' if good else '  WRONG'}")
            failures += not good
    print(f"{failures} wrong verdicts")
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description="Second reader of the eval and pair responses")
    parser.add_argument("spec", nargs="?", help="signoff spec folder, for example build/signoff/puf8x8/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=40)
    options = parser.parse_args()
    if options.spec is None:
        return self_test()
    if options.samples < 2:
        parser.error("--samples must be at least 2")
    try:
        result = check(options.spec, options.corner, options.samples)
    except Rejected as error:
        print(f"rejected: {error}")
        return 1
    print(f"read {options.samples} eval and {options.samples} pair runs at {options.corner}, "
          "every count agrees with its printed figure")
    show(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
