"""Second reader of the model cases, with numpy and scipy."""

import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "model")
NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")
POINT_KEYS = ["ai", "sigma_n", "sigma_p", "delta", "ap", "x"]


class Rejected(Exception):
    pass


def number(text, name):
    if not NUMBER.fullmatch(text):
        raise Rejected(f"{name} '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise Rejected(f"{name} '{text}' is not a finite number")
    return value


def read_case(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError:
        raise Rejected(f"cannot read {path}") from None
    lines = text.split("\n")
    if text.endswith("\n"):
        lines = lines[:-1]

    case, rows, in_matrix = {}, [], False
    for line_number, line in enumerate(lines, start=1):
        words = line.split()
        if words and words[0].startswith("#"):
            continue
        if in_matrix:
            rows.append(words)
            continue
        if not words:
            continue
        key, values = words[0], words[1:]
        if key == "matrix":
            if values:
                raise Rejected(f"line {line_number}: matrix takes no value")
            in_matrix = True
            continue
        if key not in POINT_KEYS:
            raise Rejected(f"line {line_number}: unparsed line '{line.strip()}'")
        if key in case:
            raise Rejected(f"line {line_number}: key {key} given twice")
        if key in ("ap", "x"):
            if not values:
                raise Rejected(f"line {line_number}: {key} takes one value or more")
            case[key] = np.array([number(value, key) for value in values])
        else:
            if len(values) != 1:
                raise Rejected(f"line {line_number}: {key} takes one value")
            case[key] = number(values[0], key)

    if in_matrix:
        for key in case:
            if key != "delta":
                raise Rejected(f"key {key} does not go with a matrix")
        if "delta" not in case:
            raise Rejected("missing key delta")
        case["matrix"] = rows
        return case
    if not case:
        raise Rejected("the case holds no matrix and no keys")
    for key in POINT_KEYS:
        if key not in case:
            raise Rejected(f"missing key {key}")
    return case


def matrix_of(rows):
    if not rows:
        raise Rejected("the matrix holds no evaluation")
    width = len(rows[0])
    for index, row in enumerate(rows, start=1):
        if not row:
            raise Rejected(f"evaluation {index} holds no cell")
        if len(row) != width:
            raise Rejected(f"evaluation {index} holds {len(row)} cells, evaluation 1 holds {width}")
        for value in row:
            if value not in ("0", "1"):
                raise Rejected(f"evaluation {index} holds '{value}', not 0 or 1")
    return np.array([[int(value) for value in row] for row in rows])


def probabilities(values, name):
    for value in values:
        if not 0.0 <= value <= 1.0:
            raise Rejected(f"{name} '{float(value)!r}' is not a probability between 0 and 1")
    return values


def not_negative(value, name):
    if value < 0:
        raise Rejected(f"{name} '{float(value)!r}' is negative")
    return value


def decibels(numerator, denominator, what):
    ratio = numerator / denominator
    if np.any(ratio == 0):
        raise Rejected(f"{what} gives no finite SNR")
    return 10 * np.log10(ratio)


def quantities(ap, ai, sigma_n_cells, sigma_p, sigma_n, x, delta):
    """Everything past the enrolment statistics, for per-cell or common sigma_n."""
    probabilities(ap, "a_p")
    probabilities([ai], "a_i")
    enrolled = np.where(ap > ai, 1, 0)

    # Error probability, with a point mass at a_p where sigma_n is 0
    # scipy.stats is imported here because its import takes over a second and most bad cases
    # fail before this step.
    from scipy.stats import norm
    sigma = np.broadcast_to(sigma_n_cells, ap.shape)
    for value in sigma:
        not_negative(value, "sigma_n")
    spread = np.where(sigma > 0, sigma, 1.0)
    inside = norm.cdf(ai, loc=ap, scale=spread) - norm.cdf(0.0, loc=ap, scale=spread)
    inside = np.where(sigma > 0, inside, ((ap >= 0) & (ap <= ai)).astype(float))
    error = np.where(ap > ai, inside, 1.0 - inside)

    # SNR
    not_negative(sigma_p, "sigma_p")
    not_negative(sigma_n, "sigma_n")
    if sigma_n == 0:
        raise Rejected("sigma_n 0 gives no finite SNR")
    snr = decibels((ap - ai) ** 2 + sigma_p ** 2, sigma_n ** 2, "a_p = a_i with sigma_p 0")
    if sigma_p == 0:
        raise Rejected("sigma_p 0 gives no finite SNR")
    snr_min = 10 * np.log10(sigma_p ** 2 / sigma_n ** 2)
    snr_max = decibels(ai ** 2 + sigma_p ** 2, sigma_n ** 2, "a_i 0 with sigma_p 0")

    # Regeneration and selection
    probabilities(x, "x")
    regenerate = np.where(x >= ai, 1, 0)
    not_negative(delta, "delta")
    selected = ((x >= 0) & (x < ai - delta)) | ((x > ai + delta) & (x <= 1))
    predicted = np.minimum(ap, 1.0 - ap).mean()
    return [("enrolled", enrolled), ("error_probability", error), ("snr", snr),
            ("snr_min", snr_min), ("snr_max", snr_max), ("regenerate", regenerate),
            ("selected", selected.astype(int)), ("predicted_error", predicted)]


def evaluate(case):
    if "matrix" in case:
        matrix = matrix_of(case["matrix"])
        count, cells = matrix.shape
        ap = matrix.sum(axis=0) / count
        deviations = (matrix - ap) ** 2
        variances = deviations.mean(axis=0)
        variance = deviations.mean()
        ai = ap.mean()
        sigma_i = ap.std()
        x = matrix.mean(axis=0)
        rest = quantities(ap, ai, np.sqrt(variances), sigma_i, math.sqrt(variance), x, case["delta"])
        return ([("N", count), ("cells", cells), ("probabilities", ap), ("cell_variances", variances),
                 ("noise_variance", variance), ("sigma_n", math.sqrt(variance)),
                 ("mean_probability", ai), ("spread", sigma_i)]
                + rest[:5] + [("repeated", x)] + rest[5:])
    ap = probabilities(case["ap"], "a_p")
    return ([("mean_probability", ap.mean()), ("spread", ap.std())]
            + quantities(ap, case["ai"], case["sigma_n"], case["sigma_p"], case["sigma_n"],
                         case["x"], case["delta"]))


def lines(results):
    return [f"{name} = " + " ".join(format(float(value), ".12g") for value in np.atleast_1d(values))
            for name, values in results]


# Read every case, expecting a failure from the bad ones
def self_test():
    names = sorted(name for name in os.listdir(CASES) if name.endswith(".case"))
    if not names:
        print(f"no case in {CASES}")
        return 1
    wrong = 0
    print(f"reading the model cases in {CASES} with numpy and scipy")
    for name in names:
        bad = name.startswith("bad_")
        try:
            count = len(lines(evaluate(read_case(os.path.join(CASES, name)))))
        except Rejected as error:
            print(f"{name}: rejected ({error}){'' if bad else '  WRONG'}")
            wrong += not bad
            continue
        print(f"{name}: {count} quantities{'  WRONG, expected a rejection' if bad else ''}")
        wrong += bad
    print(f"{len(names)} cases, {wrong} wrong verdicts")
    return 1 if wrong else 0


def main():
    if len(sys.argv) == 1:
        return self_test()
    if len(sys.argv) != 2:
        print("usage: python3 tests/check/model.py ?CASEFILE?", file=sys.stderr)
        return 2
    try:
        text = lines(evaluate(read_case(sys.argv[1])))
    except Rejected as error:
        print(f"model check failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
