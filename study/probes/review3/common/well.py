#!/usr/bin/env python3
import sys

import numpy as np

from rawcheck import read_raw


def main():
    raw = read_raw(sys.argv[1])
    time = raw["time"]
    vdd = raw["vdd"][-1]
    for instance in sys.argv[2:]:
        top = raw[f"{instance}.xp.t"]
        well = raw[f"{instance}.xp.nw"]
        vref = raw[f"{instance}.vref"]
        slope = np.gradient(top, time)
        lead = top - well
        index = int(np.argmax(lead))
        hold = (time > 24e-9) & (time < 35e-9)
        print(f"{instance}.xp: fastest rise of T {slope.max()/1e9:.1f} V/ns, largest T-NW {lead[index]*1e3:.0f} mV "
              f"at {time[index]*1e9:.3f} ns, VREF {vref.min():.3f} to {vref.max():.3f} V, "
              f"NW-VDD in the second hold {1e3*(well[hold]-vdd).min():+.0f} to {1e3*(well[hold]-vdd).max():+.0f} mV")


if __name__ == "__main__":
    main()
