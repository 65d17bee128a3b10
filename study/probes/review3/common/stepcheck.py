#!/usr/bin/env python3
import sys

import numpy as np

from rawcheck import read_raw

PERIOD = 16.6667e-9
HOLD_EDGE = 2.0e-9 + 2.55e-9


def main():
    raw = read_raw(sys.argv[1])
    time = raw["time"]
    square, dc = sys.argv[2], sys.argv[3]
    for k in (1,):
        read = HOLD_EDGE + k * PERIOD + 2e-9
        sq = np.interp(read, time, raw[f"{square}op"] - raw[f"{square}on"])
        ref = np.interp(read, time, raw[f"{dc}op"] - raw[f"{dc}on"])
        print(f"hold {k}: square {sq*1e3:.3f} mV, dc {ref*1e3:.3f} mV, step error {(sq-ref)*1e3:+.3f} mV (read 2 ns after the track input falls)")


if __name__ == "__main__":
    main()
