#!/usr/bin/env python3
import sys

import numpy as np

from rawcheck import read_raw

TRACK_START = 2.0e-9
PERIOD = 16.6667e-9
HOLD_EDGE = 2.55e-9


def at(raw, name, when):
    return float(np.interp(when, raw["time"], raw[name]))


def differential(raw, prefix, when):
    return at(raw, f"{prefix}op", when) - at(raw, f"{prefix}on", when)


def main():
    raw = read_raw(sys.argv[1])
    early, late = (float(x) * 1e-9 for x in sys.argv[2:4]) if len(sys.argv) > 3 else (0.5e-9, 8.5e-9)
    last = raw["time"][-1]
    print(f"reads at {early*1e9:.1f} and {late*1e9:.1f} ns after the track input falls (mV, differential)")
    print("k  sign  sq_early   sq_late    dc_early   dc_late    step_err  droop_sw  droop_dc")
    k = 0
    while True:
        hold = TRACK_START + HOLD_EDGE + k * PERIOD
        if hold + 8.5e-9 > last:
            break
        sign = 1 if k % 2 == 0 else -1
        dc = "dp" if sign > 0 else "dn"
        sq_a, sq_b = (differential(raw, "sq", hold + dt) for dt in (early, late))
        dc_a, dc_b = (differential(raw, dc, hold + dt) for dt in (early, late))
        print(f"{k}  {sign:+d}  {sq_a*1e3:9.3f}  {sq_b*1e3:9.3f}  {dc_a*1e3:9.3f}  {dc_b*1e3:9.3f}"
              f"  {(sq_a-dc_a)*1e3:8.3f}  {(sq_b-sq_a)*1e3:8.3f}  {(dc_b-dc_a)*1e3:8.3f}")
        k += 1


if __name__ == "__main__":
    main()
