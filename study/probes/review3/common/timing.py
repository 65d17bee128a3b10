#!/usr/bin/env python3
import sys

import numpy as np

from rawcheck import read_raw

PERIOD = 16.6667e-9
TRACK_RISE = 2.05e-9 + PERIOD
TRACK_FALL = 2.0e-9 + 2.55e-9 + PERIOD


def crossing(time, value, level, rising, start, stop):
    keep = (time > start) & (time < stop)
    t, v = time[keep], value[keep]
    if rising:
        index = np.where((v[:-1] < level) & (v[1:] >= level))[0][0]
    else:
        index = np.where((v[:-1] > level) & (v[1:] <= level))[0][0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def settling(time, value, start, stop, high, low):
    keep = (time > start) & (time < stop)
    t, v = time[keep], value[keep]
    final = np.interp(stop + 0.05e-9, time, value)
    error = np.abs(v - final) / abs(v[0] - final)
    first = np.argmax(error < high)
    second = np.argmax(error < low)
    return (t[second] - t[first]) / np.log(high / low), t[first] - start


def main():
    raw = read_raw(sys.argv[1])
    # chain taps in order, each with its direction at the hold edge, for example trk:f,d1:r
    taps = [(word.split(":")[0], word.split(":")[1] == "r") for word in sys.argv[2].split(",")]
    time = raw["time"]
    vdd = raw["vdd"][-1]

    print(f"hold edge, track input falls at {TRACK_FALL*1e9:.2f} ns")
    for tap, rising in taps:
        when = crossing(time, raw[f"xdp.{tap}"], vdd / 2, rising, TRACK_FALL, TRACK_FALL + 3e-9)
        print(f"  {tap} crosses mid-supply at +{(when-TRACK_FALL)*1e9:.3f} ns")
    for half, source in (("xp", "dpp"), ("xn", "dpn")):
        gate = raw[f"xdp.{half}.g"] - raw[source]
        when = crossing(time, gate, 0.5, False, TRACK_FALL, TRACK_FALL + 3e-9)
        print(f"  {half}: G falls below its input plus 0.5 V at +{(when-TRACK_FALL)*1e9:.3f} ns")
    diff = raw["dpop"] - raw["dpon"]
    final = np.interp(TRACK_FALL + 3e-9, time, diff)
    keep = (time > TRACK_FALL) & (time < TRACK_FALL + 3e-9)
    late = time[keep][np.where(np.abs(diff[keep] - final) > 1e-4)[0][-1]]
    print(f"  differential output within 0.1 mV of its held value from +{(late-TRACK_FALL)*1e9:.3f} ns, "
          f"{(np.interp(TRACK_FALL + 0.5e-9, time, diff) - final)*1e3:+.2f} mV off at +0.5 ns")
    read = TRACK_FALL + 0.5e-9
    print(f"  at +0.5 ns: G {np.interp(read, time, raw['xdp.xp.g']):.3f} V (1.1 V half), "
          f"{np.interp(read, time, raw['xdp.xn.g']):.3f} V (0.7 V half), BPG {np.interp(read, time, raw['xdp.d5']):.3f} V")
    outp = np.interp(TRACK_FALL + 3e-9, time, raw["dpop"])
    outn = np.interp(TRACK_FALL + 3e-9, time, raw["dpon"])
    print(f"  held outputs {outp:.4f} V and {outn:.4f} V, common mode {(outp+outn)/2:.4f} V, "
          f"differential gain {(outp-outn)/0.4:.4f}")

    for half in ("xp", "xn"):
        boost = raw[f"xdp.{half}.t"] - raw[f"xdp.{half}.bp"]
        top = raw[f"xdp.{half}.t"]
        print(f"  {half}: boost T-BP {np.interp(TRACK_FALL - 0.1e-9, time, boost):.3f} V before the hold edge, "
              f"{np.interp(TRACK_FALL + 1.5e-9, time, boost):.3f} V after it; "
              f"T {np.interp(TRACK_FALL + PERIOD - 2.6e-9, time, top):.4f} V at the next track edge")

    for half, output, source in (("xp", "dpop", "dpp"), ("xn", "dpon", "dpn")):
        gate = raw[f"xdp.{half}.g"]
        over_out = gate - raw[output]
        index = int(np.argmax(over_out))
        print(f"  {half}: largest G-OUT {over_out[index]:.3f} V at {time[index]*1e9:.2f} ns, "
              f"largest G-IN {(gate - raw[source]).max():.3f} V, whole run")

    for half in ("xp", "xn"):
        over = raw[f"xdp.{half}.nw"] - raw[f"xdp.{half}.g"]
        index = int(np.argmax(over))
        print(f"  {half}: largest NW-G {over[index]:.3f} V at {time[index]*1e9:.2f} ns")

    print(f"track edge, track input rises at {TRACK_RISE*1e9:.2f} ns, square half from 1.06 V to 0.7 V")
    for tap, rising in ((tap, not rising) for tap, rising in taps):
        when = crossing(time, raw[f"xsq.{tap}"], vdd / 2, rising, TRACK_RISE, TRACK_RISE + 3e-9)
        print(f"  {tap} crosses mid-supply at +{(when-TRACK_RISE)*1e9:.3f} ns")
    release = crossing(time, raw["xsq.d5"], vdd / 2, False, TRACK_RISE, TRACK_RISE + 2e-9)
    keep = (time > TRACK_RISE) & (time < release)
    for half in ("xp", "xn"):
        print(f"  {half}: lowest T before BPG falls {1e3*(raw[f'xsq.{half}.t'][keep].min()-vdd):+.0f} mV from VDD")
    print(f"  BPG crosses mid-supply at +{(release-TRACK_RISE)*1e9:.3f} ns with G-BP at "
          f"{np.interp(release, time, raw['xsq.xp.g'] - raw['xsq.xp.bp']):.3f} V")
    tau_out, start_out = settling(time, raw["sqop"], TRACK_RISE, TRACK_RISE + 2.4e-9, 0.3, 0.01)
    tau_bp, start_bp = settling(time, raw["xsq.xp.bp"], TRACK_RISE, TRACK_RISE + 2.4e-9, 0.3, 0.01)
    print(f"  output tau {tau_out*1e12:.0f} ps (30% error at +{start_out*1e9:.2f} ns), "
          f"bottom plate tau {tau_bp*1e12:.0f} ps (30% error at +{start_bp*1e9:.2f} ns)")
    end = TRACK_RISE + 2.55e-9
    print(f"  output minus 0.7 V at the end of the window: square {(np.interp(end, time, raw['sqop'])-0.7)*1e3:+.3f} mV, "
          f"dc {(np.interp(end, time, raw['dpon'])-0.7)*1e3:+.3f} mV")

    print("input switched in mid-hold, change of each output from 6.5 to 8.0 ns after the hold edge")
    for k in (2, 3):
        hold = 2.0e-9 + 2.55e-9 + k * PERIOD
        before, after = hold + 6.5e-9, hold + 8.0e-9
        moves = {name: (np.interp(after, time, raw[name]) - np.interp(before, time, raw[name])) * 1e6
                 for name in ("sqop", "sqon", "dpop")}
        print(f"  hold {k}: square outp {moves['sqop']:+.1f} uV, outn {moves['sqon']:+.1f} uV, dc outp {moves['dpop']:+.1f} uV")


if __name__ == "__main__":
    main()
