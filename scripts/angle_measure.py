#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

LSB_DEG = 360.0 / 128
CODES = 128
THETA_TOLERANCE_DEG = 0.01
FINISHED_V = 0.6

NUMBER = r"([-+0-9.eE]+)"
SEQUENCE = re.compile(r"^angle sequence: conversions " + NUMBER + r" finished " + NUMBER + r"\s*$")
CONVERSION = re.compile(
    r"^angle conversion (\d+): start_us " + NUMBER + r" done_us " + NUMBER + r" theta_set " + NUMBER
    + r" theta " + NUMBER + r" code " + NUMBER + r" current_ua " + NUMBER + r"\s*$")


class MeasureError(Exception):
    pass


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"not a finite number: {text!r}")
    return value


def code_error(code, theta_deg):
    ideal = math.floor(theta_deg / LSB_DEG) % CODES
    error = (code - ideal + CODES // 2) % CODES - CODES // 2
    return ideal, abs(error)


def parse(lines):
    sequences = []
    conversions = {}
    for line in lines:
        line = line.strip()
        if line.startswith("angle sequence:"):
            match = SEQUENCE.match(line)
            if not match:
                raise MeasureError(f"unparsed sequence line: {line!r}")
            sequences.append((number(match.group(1)), number(match.group(2))))
        elif line.startswith("angle conversion"):
            match = CONVERSION.match(line)
            if not match:
                raise MeasureError(f"unparsed conversion line: {line!r}")
            index = int(match.group(1))
            if index in conversions:
                raise MeasureError(f"conversion {index} appears twice")
            start, done, theta_set, theta, code, current = (number(group) for group in match.groups()[1:])
            conversions[index] = dict(start_us=start, done_us=done, theta_set=theta_set, theta=theta,
                                      code=code, current_ua=current)
    if len(sequences) != 1:
        raise MeasureError(f"{len(sequences)} sequence lines, expected one")
    return sequences[0], conversions


def measure(lines):
    (count, finished), conversions = parse(lines)
    if count != int(count) or count < 1:
        raise MeasureError(f"conversion count {count} is not a whole number of at least one")
    count = int(count)
    if finished < FINISHED_V:
        raise MeasureError("the tester did not finish its sequence")
    if sorted(conversions) != list(range(1, count + 1)):
        raise MeasureError(f"conversions {sorted(conversions)} reported, expected 1 to {count}")

    results = []
    last_done = -math.inf
    for index in range(1, count + 1):
        conversion = conversions[index]
        if not last_done < conversion["start_us"] < conversion["done_us"]:
            raise MeasureError(f"conversion {index} does not start after the one before and end after its start")
        last_done = conversion["done_us"]
        if abs(conversion["theta"] - conversion["theta_set"]) > THETA_TOLERANCE_DEG:
            raise MeasureError(f"conversion {index} ran at {conversion['theta']} degrees, "
                               f"set to {conversion['theta_set']}")
        code = conversion["code"]
        if code != int(code) or not 0 <= code < CODES:
            raise MeasureError(f"conversion {index} gave code {code}")
        ideal, error = code_error(int(code), conversion["theta_set"])
        results.append((index, conversion["theta_set"], int(code), ideal, error, conversion["current_ua"]))

    worst = max(error for _, _, _, _, error, _ in results)
    current = sum(current for *_, current in results) / len(results)
    return results, worst, current


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        lines = log.read_text(errors="replace").splitlines()
        results, worst, current = measure(lines)
    except (OSError, MeasureError) as error:
        print(f"angle_measure: {error}", file=sys.stderr)
        return 1
    for index, theta, code, ideal, error, current_ua in results:
        print(f"conversion {index} at {theta:g} degrees: code {code}, ideal {ideal}, error {error} LSB, "
              f"{current_ua:.2f} uA")
    print(f"code_error_lsb = {worst}")
    print(f"active_current_ua = {current:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
