#!/usr/bin/env python3
import sys

import numpy as np

from rawcheck import read_raw

PERIOD = 16.6667e-9
HOLD_EDGE = 2.0e-9 + 2.55e-9
T_READ = 8e-9
POINTS = 128
WARMUP = 2


def main():
    raw = read_raw(sys.argv[1])
    time = raw["time"]
    diff = raw["outp"] - raw["outn"]
    reads = HOLD_EDGE + T_READ + PERIOD * (WARMUP + np.arange(POINTS))
    samples = np.interp(reads, time, diff)
    spectrum = np.abs(np.fft.rfft(samples)) ** 2
    fundamental = 63
    harmonics = []
    for order in range(2, 10):
        index = (order * fundamental) % POINTS
        if index > POINTS // 2:
            index = POINTS - index
        harmonics.append((order, index, spectrum[index]))
    thd = 10 * np.log10(sum(h[2] for h in harmonics) / spectrum[fundamental])
    amplitude = 2 * np.sqrt(spectrum[fundamental]) / POINTS
    print(f"fundamental {amplitude*1e3:.2f} mV peak, dc {samples.mean()*1e3:.3f} mV")
    for order, index, power in harmonics:
        print(f"  h{order} bin {index}: {10*np.log10(power/spectrum[fundamental]):7.1f} dBc")
    print(f"thd {thd:.1f} dBc")
    if "i(vdd)" in raw:
        window = (time >= reads[0] - PERIOD) & (time <= reads[-1])
        current = -np.trapezoid(raw["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])
        print(f"idd {current*1e6:.2f} uA")


if __name__ == "__main__":
    main()
