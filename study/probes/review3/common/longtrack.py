#!/usr/bin/env python3
import sys

import numpy as np

from rawcheck import read_raw

STEP_TIME = 6.0005e-9


def main():
    raw = read_raw(sys.argv[1])
    time = raw["time"]
    diff = raw["outp"] - raw["outn"]
    base = np.interp(STEP_TIME - 1e-12, time, diff)
    final = np.interp(13.5e-9, time, diff)
    step = final - base
    print(f"output step {step*1e3:.3f} mV for a 10 mV input step")
    keep = (time > STEP_TIME) & (time < STEP_TIME + 2e-9)
    error = (final - diff[keep]) / step
    after = time[keep] - STEP_TIME
    for high, low in ((0.5, 0.05), (0.2, 0.01), (0.1, 0.005)):
        start = np.interp(-high, -error, after)
        stop = np.interp(-low, -error, after)
        tau = (stop - start) / np.log(high / low)
        print(f"error {high} to {low}: tau {tau*1e12:.1f} ps, one-pole bandwidth {1/(2*np.pi*tau)/1e9:.2f} GHz")
    for half, source in (("xp", "inp"), ("xn", "inn")):
        boost = raw[f"xs.{half}.t"] - raw[f"xs.{half}.bp"]
        print(f"{half} boost T-BP {np.interp(4e-9, time, boost):.4f} V at 4 ns, "
              f"{np.interp(14e-9, time, boost):.4f} V at 14 ns")


if __name__ == "__main__":
    main()
