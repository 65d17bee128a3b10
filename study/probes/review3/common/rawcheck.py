#!/usr/bin/env python3
import argparse
import itertools
import re
import sys
from pathlib import Path

import numpy as np



def read_raw(path):
    data = Path(path).read_bytes()
    marker = data.index(b"Binary:\n")
    header = data[:marker].decode("latin-1").splitlines()
    count = int(next(l for l in header if l.startswith("No. Variables")).split(":")[1])
    points = int(next(l for l in header if l.startswith("No. Points")).split(":")[1])
    start = header.index("Variables:") + 1
    names = []
    for line in header[start:start + count]:
        name = line.split()[1].lower()
        match = re.fullmatch(r"v\((.*)\)", name)
        names.append(match.group(1) if match else name)
    values = np.frombuffer(data[marker + 8:], dtype=np.float64, count=count * points)
    values = values.reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def read_subckts(path):
    subckts = {}
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = subckts[words[1]] = {"ports": ports, "body": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            current["body"].append((words[0], nodes[:-1], nodes[-1]))
    return subckts


def flatten(subckts, name, path, nets, devices):
    cell = subckts[name]
    mapping = dict(zip(cell["ports"], nets))

    def net(node):
        if node in mapping:
            return mapping[node]
        if node in ("0", "gnd"):
            return "0"
        return f"{path}.{node}"

    for instance, nodes, model in cell["body"]:
        full = [net(n) for n in nodes]
        if model in ("nf", "pf"):
            devices.append((f"{path}.{instance}", model, full))
        elif model in subckts:
            flatten(subckts, model, f"{path}.{instance}", full, devices)


def voltage(raw, node):
    if node == "0":
        return 0.0
    return raw[node]


def check(raw, devices, window):
    time = raw["time"]
    keep = (time >= window[0]) & (time <= window[1])
    terminals = "dgsb"
    worst_pair = (-1.0, None)
    worst_nbody = (-9.0, None)
    worst_pbody = (-9.0, None)
    for name, kind, nodes in devices:
        volts = [np.broadcast_to(voltage(raw, n), time.shape)[keep] for n in nodes]
        for i, j in itertools.combinations(range(4), 2):
            diff = np.abs(volts[i] - volts[j])
            k = int(np.argmax(diff))
            if diff[k] > worst_pair[0]:
                worst_pair = (diff[k], f"{name} {terminals[i]}{terminals[j]} t={time[keep][k]*1e9:.3f}ns "
                                        f"{nodes[i]}={volts[i][k]:.3f} {nodes[j]}={volts[j][k]:.3f}")
        d, g, s, b = volts
        if kind == "nf":
            lead = np.maximum(b - s, b - d)
        else:
            lead = np.maximum(s - b, d - b)
        k = int(np.argmax(lead))
        text = (f"{name} t={time[keep][k]*1e9:.3f}ns d={d[k]:.3f} s={s[k]:.3f} b={b[k]:.3f}")
        if kind == "nf" and lead[k] > worst_nbody[0]:
            worst_nbody = (lead[k], text)
        if kind == "pf" and lead[k] > worst_pbody[0]:
            worst_pbody = (lead[k], text)
    return worst_pair, worst_nbody, worst_pbody


def bounds(raw, half, window):
    time = raw["time"]
    keep = (time >= window[0]) & (time <= window[1])
    t, g, bp = (raw[f"{half}.{n}"][keep] for n in ("t", "g", "bp"))
    result = []
    for label, diff in (("T-G", t - g), ("G-BP", g - bp)):
        k = int(np.argmax(diff))
        result.append(f"{label} {diff[k]:.3f} V at {time[keep][k]*1e9:.3f} ns")
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("--instance", action="append", required=True,
                        help="top instance and its nets, e.g. xs:vdd,0,inp,inn,outp,outn,track")
    parser.add_argument("--window", action="append", default=[],
                        help="label:start:stop in ns")
    parser.add_argument("--halves", action="store_true",
                        help="only the devices of the two halves, without the chain and the reference")
    args = parser.parse_args()

    raw = read_raw(args.raw)
    # the netlist of each set sits beside its deck folders
    subckts = read_subckts(Path(args.raw).resolve().parent.parent / "choice.sp")
    windows = [("all", 0.0, 1e9)]
    for text in args.window:
        label, start, stop = text.split(":")
        windows.append((label, float(start) * 1e-9, float(stop) * 1e-9))

    for spec in args.instance:
        instance, nets = spec.split(":")
        devices = []
        flatten(subckts, "sampler", instance, nets.split(","), devices)
        if args.halves:
            devices = [d for d in devices if d[0].startswith((f"{instance}.xp.", f"{instance}.xn."))]
        for label, start, stop in windows:
            pair, nbody, pbody = check(raw, devices, (start, stop))
            print(f"{instance} [{label}] vmax {pair[0]:.3f} V  {pair[1]}")
            print(f"{instance} [{label}] nbody {nbody[0]:.3f} V  {nbody[1]}")
            print(f"{instance} [{label}] pbody {pbody[0]:.3f} V  {pbody[1]}")
            for half in ("xp", "xn"):
                print(f"{instance} [{label}] {half} " + "; ".join(bounds(raw, f"{instance}.{half}", (start, stop))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
