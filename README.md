# pantile-sampler

pantile-sampler is the sampling front of one slice of a 1-bit, 32-way interleaved receiver ADC on SKY130 at 1.8 V. Each slice samples at 60 MS/s, so the bank reaches 1.92 GS/s, with a tracking bandwidth of 1 GHz. The design follows *A Baseband, Impulse Ultra-Wideband Transceiver Front-end for Low Power Applications*, section 3.4.

The project has two products. The first is a Tcl library of Magic layout generators for the primitives of a slice, in the namespace `pantile::gen`. The second is a differential bootstrapped track-and-hold, `sampler`, built from those generators. The track-and-hold is not drawn yet. This release carries the `switch` and `mimarray` generators and their demo cells through sign-off.

## Commands

Set up a fresh machine and run the main job, which builds the demo cells and signs them off:

    bash tools/setup && make

Run the tests:

    make test

`tools/setup` installs the Debian packages that the project uses and stops with a message when a tool below is missing. `make test` runs the tcltest cases, builds every layout and netlist from source, runs the layout check, runs `signoff run signoff/sampler.toml` whole, runs the checks on the extracted views, and ends with a line of the form `N passed, N failed`. CI runs `.ci/run`, which runs `tools/setup` and then `make test`.

## Tools

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification and the lock |
| Magic 8.3 | drawing, through the kit's device generators |
| xschem | schematics, netlisted to SPICE |
| Netgen, KLayout | LVS and DRC, called by `signoff` |
| ngspice | simulation |
| tclsh 8.6 with tcltest | the generators' parameter checks and their tests |

`PDK_ROOT` must name the folder that holds the sky130A kit.

## Sign-off

`make signoff` runs `signoff run signoff/sampler.toml`. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which gives each open item with its reason. signoff/sampler.limits.toml is the specification and is an exact copy of the locked file, so it is never edited here.

## Generators

Every generator takes a dictionary of parameters, merges it with its defaults, checks each value against its range, the kit's drawing rules and the smallest width that the kit's models accept, and only then draws. A bad value stops the generator with a message that names the parameter, the value and the bound, and nothing is drawn. Each generator returns the cell name and a dictionary of its pins.

    source gen/pantile.tcl
    lassign [pantile::gen::switch sw1 {device nfet_01v8 w 0.84 l 0.15 nf 1}] cell pins

The generators run inside Magic, loaded with the kit's magicrc. Each generator is split as Magic's own sky130 device generators are, into `NAME_defaults`, `NAME_check` and `NAME_draw`, and `NAME_defaults` lists every accepted parameter. `NAME_params` merges the caller's values over the defaults and checks them, as the generator does before it draws, so a parameter file can be checked without Magic. `NAME_draw` refuses a cell that exists already. gen/pantile.tcl loads gen/common.tcl, gen/draw.tcl and one file for each generator, and stops with the path of any file that is missing.

A generator plans its raw-layer shapes in um before anything is painted, so the checks and the geometry are tested in tclsh without Magic. A plan is a dictionary with the keys `shapes` (a list of `layer llx lly urx ury`), `pins` (name to `layer llx lly urx ury`) and `uses` (name to the port use). Every coordinate is rounded to the 0.005 um grid where the shape is made. Only the procedures of gen/draw.tcl below touch Magic.

| procedure | purpose |
| --- | --- |
| `shape layer llx lly urx ury` | one shape of a plan, on the grid |
| `open_cell generator cell`, `finish_cell saved` | a new cell drawn in um, and the caller's units restored |
| `paint_plan plan ?order?` | paints the shapes in plan order, or layer by layer in the given order, then makes the pins ports in plan order |
| `kit_device instance device w l nf` | places a kit transistor at the box and returns its diffusion centre, contact columns and poly-contact heights |
| `probe layer llx lly urx ury` | bounding box of one layer's paint inside a window |
| `move_instance instance dx dy` | moves a placed instance by a distance in um |

`read_params generator path` reads a parameter file, which holds one dictionary and may carry comment lines that start with `#`.

### switch

One nfet_01v8 or pfet_01v8 switch with a dummy device on each side, inside a tap ring. Each dummy has its source and drain shorted, the one on the drain side to D and the one on the source side to S. Both dummy gates are on GD, which takes the complement of G.

| parameter | default | range |
| --- | --- | --- |
| device | nfet_01v8 | nfet_01v8, pfet_01v8 |
| w | 0.84 um | 0.42 to 10 um a finger, on a 0.01 um step |
| l | 0.15 um | 0.15 to 2 um, on a 0.01 um step |
| nf | 1 | 1 to 20 |
| dummy_w | half of w, rounded down to 0.01 um | 0.42 um to w, a finger |
| tap_width | 0.29 um | 0.29 to 1 um |

The dummies have as many fingers as the switch. Every device width, dummies included, is checked against 0.42 um, the smallest width that the kit's models bin, because ngspice refuses a smaller device. The 0.01 um step exists because the kit's generator centres a device on its origin, so an odd multiple of the 0.005 um grid would be drawn 0.005 um off.

| pin | layer | net |
| --- | --- | --- |
| D, S | metal2 | drain and source |
| G | metal1 | switch gate |
| GD | metal1 | dummy gates |
| B | metal1 | body, on the tap ring |

### mimarray

A grid of equal cap_mim_m3_1 units with a ring of dummy units and a grounded shield under the whole array. The map gives the top-plate net of each active unit, one row of names for each row, so that the hold capacitors of both halves can share one array in common centroid. Every bottom plate is on one metal3 sheet on the ground net. The dummy units have both plates on ground, and the shield is tied to the same net.

| parameter | default | range |
| --- | --- | --- |
| w, l | 2.0 um | 2 to 30 um, on the 0.005 um grid |
| rows, columns | 4 | 1 to 16 |
| map | none | rows x columns net names, at most two nets |
| dummies | 1 | 1 for a ring of dummy units, 0 for none |
| shield | metal2 | metal1, metal2 |
| ground | VSS | a net name |
| column_gap | 0.84 um | 0.84 to 10 um, the kit's MIM spacing at least |
| row_gap | 1.61 um | 1.61 to 10 um, room for two metal4 tracks at least |

The top plates are routed on metal4 only, which limits the map to two nets. A map that is not common-centroid is drawn, and a warning on stderr names the centroid of each net.

| pin | layer | net |
| --- | --- | --- |
| one for each net of the map | metal4 | top plates |
| ground (VSS) | metal3 | bottom plates, dummies and shield |

## Demo cells

Each demo cell is drawn by a script in layout/ from the parameter file beside it (layout/switch_demo.params, layout/mimarray_demo.params). It has a schematic in xschem/ drawn apart from the layout and is listed in signoff/sampler.toml.

| cell | contents | size | wiring |
| --- | --- | --- | --- |
| switch_demo | nfet_01v8 switch, W = 0.84 um, L = 0.15 um, two 0.42 um dummies | 4.97 x 3.79 um, 18.84 um2 | 5.1 fF |
| mimarray_demo | 4 x 4 units of 2.1 x 2.1 um, OUTP and OUTN in common centroid, 20 dummy units | 19.65 x 24.10 um, 473.6 um2 | 57.2 fF |

The sizes and wiring capacitances are the figures of `signoff run signoff/sampler.toml` (the figures line and the pex check), in which both cells pass drc, lvs and pex. A size is the bounding box of every GDS layer, implants included, so the switch's tap ring itself is 4.72 x 3.54 um.

`make mimcap` compares the capacitance of each net of the extracted mimarray_demo with a hand value. It reads the unit size and the unit count of each net from layout/mimarray_demo.params, the file that the demo is drawn from, runs ngspice on the netlist that `signoff extract` writes, and passes when the measured capacitance less the extracted wiring lies within 10% of the hand value. The hand value takes the kit's tt model of cap_mim_m3_1 as 2.0 fF/um2 over the drawn plate grown by 0.15 um in width and length, which is 10.125 fF for a 2.1 um unit.

The table below is the output of `make mimcap` in a run of `make test`, after `signoff extract signoff/sampler.toml mimarray_demo`.

| net | units | hand value | wiring | measured |
| --- | --- | --- | --- | --- |
| OUTP | 8 | 81.0 fF | 25.4 fF | 106.4 fF |
| OUTN | 8 | 81.0 fF | 25.4 fF | 106.4 fF |

Of the 25.4 fF of wiring on each output, 9.05 fF lies between OUTP and OUTN, mostly where their metal4 tracks run 0.4 um apart between rows. Each side of a differential hold therefore sees about 115 fF and not 81 fF, which the offset study must count.

## Layout check

`make check` runs check/layout.tcl on every built layout. RC extraction cannot see the features that it checks, because a dummy with shorted terminals and a tap ring with a gap leave the netlist unchanged. Each generator lists these features in its plan, and the layout script writes the list beside the GDS as build/gds/CELL.features, one feature a line in the cell's um. The check reads the GDS itself, flattens every subcell, and compares the geometry with the list.

| feature | written by | the check finds a fault when |
| --- | --- | --- |
| `ring TYPE llx lly urx ury width` | every closed tap ring (switch, guardring and the rings that other generators draw through it) | tap, the ring's implant (psdm for p, nsdm for n) or, for an n ring, the n-well leaves any part of the ring's four sides uncovered, down to one 0.005 um grid step |
| `dummy KIND llx lly urx ury` | every dummy finger of a centroid pair or a switch, as its channel box, and every dummy segment of a resistor string, as its body | poly or diffusion does not cover the whole channel box, or poly and the poly-resistor marker (66/13) do not cover the whole body |
| `shield LAYER NET llx lly urx ury` | every MIM unit of mimarray | the shield layer does not cover the whole unit, or the shield under it is not connected, through metal and vias, to a label of NET |

Every MIM plate (capm) in the layout must also be a listed unit. In the connectivity of the shield, a via3 that lands on a MIM plate joins the plate and metal4, not metal3.

The check prints one line per finding with the cell and the place in um, then a count for each cell. It exits with 1 on any finding, and with 2 when a layout or its feature list is missing, empty, unreadable or garbled, or when the GDS holds an element that the reader does not take (a path, a box record, a non-Manhattan polygon or a placement at other than 90 degree steps).

The check sees only the rings and dummies that a generator lists, so a generator that forgets to list one goes unchecked. The tests in tests/tcl/layout_check.test and tests/tcl/layout_magic.test draw each feature removed, a ring and an implant with a gap of one grid step, a shield one grid step short, a shield that floats or sits on another net, and missing, empty, cut and garbled files.

## Layout

| path | contents |
| --- | --- |
| gen/ | the generators, loaded by gen/pantile.tcl |
| layout/ | Magic scripts that draw the demo cells into build/gds/, and their parameter files |
| xschem/ | schematics, netlisted into build/netlist/ |
| bench/ | checks on extracted views |
| check/ | the layout check and the GDS reader that it uses |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| study/probes/ | small ngspice decks behind the second review of the plan, described in doc/design_review.rst |
| tests/ | tcltest cases, their inputs in tests/cases/, the list of kept misses, and the test runner |
