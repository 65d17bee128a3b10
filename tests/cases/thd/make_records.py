#!/usr/bin/env python3

import math
import os
import sys

FS = 6e7
AMPLITUDE = 0.4


def shortest(value):
    for digits in range(17):
        text = f"{value:.{digits}e}"
        if float(text) == value:
            return text


def header(points, fin, fs=FS):
    return f"# points {points} fs {shortest(fs)} fin {shortest(fin)}"


# tones as (bins, relative amplitude, phase); a whole number of bins is
# reduced modulo the record length first, so every platform's cos sees the
# same small angle and the files come out byte for byte the same
def samples(points, tones):
    values = []
    for index in range(points):
        value = 0.0
        for bins, ratio, phase in tones:
            if bins == int(bins):
                cycles = int(bins) * index % points
            else:
                cycles = bins * index
            value += AMPLITUDE * ratio * math.cos(2 * math.pi * cycles / points + phase)
        values.append(value)
    return values


def lines_of(values):
    return [f"{index: .8e} {value: .12e}" for index, value in enumerate(values)]


def records():
    third = [header(128, 63 * FS / 128)] + lines_of(samples(128, [(63, 1.0, 0.0), (3 * 63, 1e-3, 0.7)]))
    second_fifth = [header(256, 31 * FS / 256)] + lines_of(
        samples(256, [(31, 1.0, 0.3), (2 * 31, 0.003, 1.1), (5 * 31, 0.004, -0.4)])
    )

    # bad records, each with exactly one fault
    short = third[:-1]
    garbled = list(third)
    garbled[41] = garbled[41] + "V"
    bad_header = ["# points 128 fs 6e+07"] + third[1:]
    not_coherent = [header(128, 63.3 * FS / 128)] + lines_of(samples(128, [(63.3, 1.0, 0.0)]))
    folds = [header(8, 3 * FS / 8)] + lines_of(samples(8, [(3, 1.0, 0.0)]))

    return {
        "third_60.txt": third,
        "second_fifth.txt": second_fifth,
        "short.txt": short,
        "garbled.txt": garbled,
        "bad_header.txt": bad_header,
        "not_coherent.txt": not_coherent,
        "folds.txt": folds,
    }


def main(arguments):
    folder = arguments[0] if arguments else os.path.dirname(os.path.abspath(__file__))
    for name, lines in records().items():
        with open(os.path.join(folder, name), "w", newline="\n") as handle:
            handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
