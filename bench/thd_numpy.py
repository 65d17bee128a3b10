#!/usr/bin/env python3

import math
import os
import re
import sys

import numpy

SAMPLE_FILE = "thd_samples.txt"
POST_LOG = "post.log"
TOLERANCE_DB = 0.5
HARMONICS = range(2, 10)
USAGE = "usage: python3 bench/thd_numpy.py FILE | --check FOLDER"

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NON_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*thd_dbc\s*=\s*(\S+)\s*$")


class RecordError(Exception):
    pass


def number_of(word, where):
    if NUMBER.fullmatch(word) and math.isfinite(float(word)):
        return float(word)
    if NUMBER.fullmatch(word) or NON_FINITE.fullmatch(word):
        raise RecordError(f"{where}: '{word}' is not a finite value")
    raise RecordError(f"{where}: '{word}' is not a number")


def read_record(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read the sample file ({error})")

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise RecordError(f"{path}: empty, the header '# points N fs FS fin FIN' is missing")

    # header
    words = lines[0].split()
    if len(words) != 7 or words[0] != "#" or words[1:7:2] != ["points", "fs", "fin"]:
        raise RecordError(f"{path}:1: header must read '# points N fs FS fin FIN', found '{lines[0]}'")
    points, fs, fin = (number_of(word, f"{path}:1") for word in words[2:7:2])
    if points != int(points) or points < 1:
        raise RecordError(f"{path}:1: points {words[2]} is not a positive whole number")
    points = int(points)
    if fs <= 0 or fin <= 0:
        raise RecordError(f"{path}:1: fs and fin must be positive")

    # samples
    rows = lines[1:]
    if len(rows) != points:
        raise RecordError(f"{path}: header gives {points} points, the file holds {len(rows)} sample lines")
    values = numpy.empty(points)
    for index, line in enumerate(rows):
        where = f"{path}:{index + 2}"
        words = line.split()
        if len(words) != 2:
            raise RecordError(f"{where}: expected an index and a voltage, found '{line}'")
        position, value = (number_of(word, where) for word in words)
        if position != index:
            raise RecordError(f"{where}: index {words[0]} out of order, {index} expected")
        values[index] = value

    return points, fs, fin, values


def coherent_bin(points, fs, fin):
    exact = fin * points / fs
    if not math.isfinite(exact):
        raise RecordError(f"not coherent: fin {fin:g} and fs {fs:g} give no finite bin")
    whole = round(exact)
    # ngspice's echo writes fs and fin with six digits, so the bin is whole only to 1e-5
    if not 0 < whole < points / 2 or abs(exact - whole) > 1e-5 * whole:
        raise RecordError(f"not coherent: fin gives {exact:.6g} bins of {points}, where a whole number from 1 to {(points - 1) // 2} is needed")
    if math.gcd(whole, points) != 1:
        raise RecordError(f"not coherent: bin {whole} and {points} points share the factor {math.gcd(whole, points)}")
    return whole


def harmonic_bins(fundamental, points):
    folded = {}
    for order in HARMONICS:
        folded_bin = order * fundamental % points
        if folded_bin > points / 2:
            folded_bin = points - folded_bin
        if folded_bin == fundamental:
            raise RecordError(f"harmonic {order} folds onto the fundamental (bin {fundamental})")
        if folded_bin == 0:
            raise RecordError(f"harmonic {order} folds onto DC")
        folded[order] = folded_bin
    return folded


def decibels(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


def thd(path):
    points, fs, fin, values = read_record(path)
    try:
        fundamental = coherent_bin(points, fs, fin)
        folded = harmonic_bins(fundamental, points)
    except RecordError as error:
        raise RecordError(f"{path}: {error}")

    power = numpy.abs(numpy.fft.fft(values)) ** 2
    carrier = power[fundamental]
    if carrier == 0:
        raise RecordError(f"{path}: the fundamental (bin {fundamental}) holds no power")

    # a bin that two harmonics share is counted once
    total = sum(power[folded_bin] for folded_bin in set(folded.values()))
    harmonics = [(order, folded_bin, decibels(power[folded_bin] / carrier)) for order, folded_bin in folded.items()]
    return decibels(total / carrier), harmonics


def tcl_figure(folder):
    path = os.path.join(folder, POST_LOG)
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise RecordError(f"{POST_LOG} is missing")
    found = [match.group(1) for match in map(FIGURE_LINE.match, lines) if match]
    if not found:
        raise RecordError(f"{POST_LOG} holds no line 'thd_dbc = NUMBER'")
    if len(found) > 1:
        raise RecordError(f"{POST_LOG} holds {len(found)} lines 'thd_dbc = NUMBER', one is expected")
    if not NUMBER.fullmatch(found[0]) or not math.isfinite(float(found[0])):
        raise RecordError(f"{POST_LOG} gives thd_dbc = {found[0]}, which is not a finite number")
    return float(found[0])


def run_folders(top):
    found = []
    for folder, subfolders, files in os.walk(top):
        subfolders.sort()
        if SAMPLE_FILE in files:
            found.append(folder)
    return found


def check(top):
    if not os.path.isdir(top):
        print(f"thd-numpy: {top} is not a folder", file=sys.stderr)
        return 1
    folders = run_folders(top)
    if not folders:
        print(f"thd-numpy: no run folder with {SAMPLE_FILE} below {top}", file=sys.stderr)
        return 1

    failed = 0
    worst = None
    for folder in folders:
        name = os.path.relpath(folder, top)
        try:
            figure, _ = thd(os.path.join(folder, SAMPLE_FILE))
            if not math.isfinite(figure):
                raise RecordError("numpy figure is not finite, so it cannot be compared")
            reference = tcl_figure(folder)
        except RecordError as error:
            print(f"{name}: fails: {error}")
            failed += 1
            continue

        difference = reference - figure
        verdict = "ok" if abs(difference) <= TOLERANCE_DB else f"fails, over {TOLERANCE_DB} dB"
        print(f"{name}: numpy {figure:.3f} dBc, tcl {reference:.3f} dBc, difference {difference:+.3f} dB, {verdict}")
        if verdict != "ok":
            failed += 1
        if worst is None or abs(difference) > abs(worst[0]):
            worst = (difference, name)

    if worst is not None:
        print(f"largest difference {worst[0]:+.3f} dB at {worst[1]}")
    if failed:
        print(f"thd-numpy: {failed} of {len(folders)} runs fail", file=sys.stderr)
        return 1
    print(f"thd-numpy: {len(folders)} runs within {TOLERANCE_DB} dB")
    return 0


def report(path):
    try:
        figure, harmonics = thd(path)
    except RecordError as error:
        print(f"thd-numpy: {error}", file=sys.stderr)
        return 2
    print(f"thd_dbc = {figure:.3f}")
    for order, folded_bin, level in harmonics:
        print(f"harmonic {order}: bin {folded_bin}, {level:.3f} dBc")
    return 0


def main(arguments):
    if len(arguments) == 1 and not arguments[0].startswith("-"):
        return report(arguments[0])
    if len(arguments) == 2 and arguments[0] == "--check":
        return check(arguments[1])
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
