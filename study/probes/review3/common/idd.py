#!/usr/bin/env python3
import sys

import numpy as np

from rawcheck import read_raw

PERIOD = 16.6667e-9


def main():
    raw = read_raw(sys.argv[1])
    time = raw["time"]
    stop = time[-1]
    start = stop - 20 * PERIOD
    keep = time >= start
    current = -np.trapezoid(raw["i(vdd)"][keep], time[keep]) / (stop - start)
    print(f"idd {current*1e6:.2f} uA over the last 20 periods")


if __name__ == "__main__":
    main()
