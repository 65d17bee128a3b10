#!/usr/bin/env python3
"""Corner headers and CACE testbench templates for cace/sampler.yaml, written under build/cace."""
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("track", "offset", "thd", "droop")


def section(library, name):
    text = library.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.split("\n"):
        words = line.split()
        if line.startswith(".include "):
            path = library.parent / words[1].strip("\"'")
            yield f".include {path}"
        elif line.startswith("."):
            yield line


# the same cards as the header that signoff writes, so that both see the same models
def models(corner, mismatch):
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    text = "\n".join(section(library, corner["process"] + ("_mm" if mismatch else "")))
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ":
        # the kit pairs its passive corners with typical transistors only
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text


def header(corner, mismatch):
    lines = [f"* {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C",
             models(corner, mismatch)]
    if not mismatch:
        lines.append(".option seed=1")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def environment(corner, path):
    lines = [f"export SIGNOFF_HEADER={path}", f"export SIGNOFF_CORNER={corner['name']}",
             f"export SIGNOFF_VDD={corner['vdd']}", f"export SIGNOFF_TEMP={corner['temp']}"]
    lines += [f"export SIGNOFF_{name.upper()}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def escape(text):
    return text.replace("{", "\\{").replace("}", "\\}")


# cards added to each bench: the corner, the netlist that CACE writes of the
# sampler, and the lines that leave the figures in the data file CACE reads
def additions(bench):
    corners = "CACE{root}/build/cace/corners"
    figures = "shell tclsh CACE{root}/cace/figures.tcl CACE{simpath}/CACE{filename}_CACE{N}.data"
    if bench == "offset":
        cards = [f".include {corners}/CACE{{corner}}_mm.spice", ".option seed=CACE{iterations}"]
    else:
        cards = [f".include {corners}/CACE{{corner}}.spice"]
    cards.append(".include CACE{DUT_path}")
    control = {
        "track": [f"{figures} -post bench/track_fit.tcl bw_ghz 1e9 gain0 1"],
        "offset": ["print vos_mv > figures.txt",
                   f"{figures} -file figures.txt vos_mv 1e-3"],
        "thd": ["print {$record}.idd_ua > figures.txt",
                f"{figures} -file figures.txt -post bench/thd.tcl thd_dbc 1 idd_ua 1e-6"],
        "droop": ["print droop_mv step_error_mv switched_mv > figures.txt",
                  f"{figures} -file figures.txt droop_mv 1e-3 step_error_mv 1e-3 switched_mv 1e-3"],
    }[bench]
    return cards, control


def template(bench):
    text = (ROOT / "xschem" / f"tb_{bench}.sch").read_text()
    cards, control = additions(bench)
    start = text.index(".control\n")
    end = text.rindex(".endc\n")
    text = (text[:start] + escape("\n".join(cards)) + "\n" + text[start:end]
            + escape("\n".join(control)) + "\n" + text[end:])
    return text


# stress.tcl writes and runs its own deck around the header and the netlist
def stress_template():
    code = "\n".join([
        "vtie tie 0 0",
        ".control",
        "op",
        "shell tclsh CACE{root}/cace/figures.tcl CACE{simpath}/CACE{filename}_CACE{N}.data"
        " -env CACE{root}/build/cace/corners/CACE{corner}.env"
        " -set SIGNOFF_DIR=CACE{simpath}/stress -set SIGNOFF_NETLIST=CACE{DUT_path}"
        " -post bench/stress.tcl vmax_v 1 vbody_fwd_v 1 vbody_fwd_p_v 1",
        ".endc",
    ])
    return ("v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
            "C {devices/code_shown.sym} 0 0 0 0 {name=stress only_toplevel=false value=\"\n"
            + escape(code) + "\n\"}\n")


def main(limits, out):
    out = Path(out)
    corners = tomllib.loads(Path(limits).read_text())["corner"]
    (out / "corners").mkdir(parents=True, exist_ok=True)
    (out / "templates").mkdir(parents=True, exist_ok=True)
    for corner in corners:
        path = out / "corners" / f"{corner['name']}.spice"
        path.write_text(header(corner, False))
        (out / "corners" / f"{corner['name']}_mm.spice").write_text(header(corner, True))
        (out / "corners" / f"{corner['name']}.env").write_text(environment(corner, path.resolve()))
    for bench in BENCHES:
        (out / "templates" / f"{bench}.sch").write_text(template(bench))
    (out / "templates" / "stress.sch").write_text(stress_template())


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: prepare.py LIMITS OUT")
    main(*sys.argv[1:])
