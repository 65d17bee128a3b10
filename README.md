# pantile-sampler

pantile-sampler is the sampling front of one slice of a 1-bit, 32-way interleaved receiver ADC on SKY130 at 1.8 V. Each slice samples at 60 MS/s, so the bank reaches 1.92 GS/s, with a tracking bandwidth of 1 GHz. The design follows *A Baseband, Impulse Ultra-Wideband Transceiver Front-end for Low Power Applications*, section 3.4.

The project has two products. The first is a Tcl library of Magic layout generators for the primitives of a slice, in the namespace `pantile::gen`. The second is a differential bootstrapped track-and-hold, `sampler`, built from those generators. This release carries the six generators (`switch`, `mimarray`, `guardring`, `ccpair`, `resstring` and `pnparray`), their demo cells and the layout check through sign-off, the offset study that sizes the track-and-hold's switch and hold capacitor, the schematic of the track-and-hold with its track, offset, thd, droop and stress benches, and the layout of one half of the track-and-hold, `sampler_half`, through drc, lvs and pex. The whole track-and-hold is not laid out yet.

## Commands

Set up a fresh machine and run the main job, which builds the demo cells and signs them off:

    bash tools/setup && make

Run the tests:

    make test

`tools/setup` installs the Debian packages that the project uses and stops with a message when a tool below is missing. `make test` runs the tcltest cases, builds every layout and netlist from source, runs the layout check, runs `signoff run signoff/sampler.toml` whole, writes the CACE datasheet of the track-and-hold, runs the checks on the extracted views, and ends with a line of the form `N passed, N failed`. CI runs `.ci/run`, which runs `tools/setup` and then `make test`.

## Tools

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification and the lock |
| Magic 8.3 | drawing, through the kit's device generators |
| xschem | schematics and testbenches, netlisted to SPICE |
| Netgen, KLayout | LVS and DRC, called by `signoff` |
| ngspice | simulation |
| tclsh 8.6 with tcltest | the generators' parameter checks and their tests |
| /usr/bin/python3 with numpy, pytest and matplotlib (Debian's packages, which tools/setup installs) and KLayout's module klayout.db, which the KLayout package installs with it | the layout check, the numpy cross-check of the THD figure, their tests, and the offset study's plot outside CI |
| CACE 2.13.0, from PyPI into build/cace-venv (tools/setup, or `make datasheet` when the venv is missing) | the datasheet of the track-and-hold |

`PDK_ROOT` must name the folder that holds the sky130A kit.

## Sign-off

`make signoff` runs `signoff run signoff/sampler.toml`. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which gives each open item with its reason. signoff/sampler.limits.toml is the specification and is an exact copy of the locked file, so it is never edited here.

`signoff run` also plants the project's faults, each a patch under tests/faults/ that is applied to a copy of the project, and requires that each one fails.

| fault | patch | must fail |
| --- | --- | --- |
| guard_ring_cut | the right-hand side of the p ring of guardring_demo is erased after the ring is drawn | `make check`, with the open side named |
| centroid_dummy_deleted | the poly of the lower-left dummy finger of ccpair_demo is erased after the pair is drawn | `make check`, with the missing dummy named |
| ring_contacts_removed | the licon row along the top side of the p ring of ccpair_demo is erased after the pair is drawn, and the tap and li under it are painted back | `make check`, with the side and its missing row named |
| resstring_dummy_omitted | the resistor string generator leaves its left-hand dummy out of both its paint and its feature list | `make check`, with the dummy count against the parameters |
| ring_side_omitted | the switch generator leaves the left-hand side of its tap ring out, and the ring out of its feature list | `make check`, with the channels that lie in no closed ring |
| threshold_mismatch_doubled | the threshold mismatch coefficient that the offset study measures is doubled | `make study-unit`, where the offset model no longer lies within 1.5 times of the committed Monte Carlo |
| gate_delayed | MXE, the enable of the X pull-down in each half, is made 0.42 / 8 um, so the boost reaches the switch gate late in the track window (case S1 of the design review) | the step_memory row, run on the schematic |

The layout faults will be planted again on the track-and-hold when its layout exists.

## Track-and-hold

`sampler` tracks while TRACK is high and holds when TRACK falls. Each output is the top plate of a 43 fF MIM hold capacitor, sampled through a bootstrapped 1.26 um nfet switch. The schematic is xschem/sampler.sch. It holds one `sampler_half` for each output, one `sampler_clock` that makes the phases for both halves and the reference of the well switches, and the two hold capacitors, which the layout will draw as one common-centroid array.

| port | direction | description |
| --- | --- | --- |
| VDD | supply | 1.8 V nominal, rising and falling over 100 ns or longer, because with 10 ns edges the stress row fails at power-up and at power-down |
| VSS | supply | ground and substrate |
| INP, INN | input | differential input, 0.9 V common mode, 0.8 Vpp differential full scale |
| OUTP, OUTN | output | top plates of the hold capacitors |
| TRACK | input | high for 2.5 ns in every 16.67 ns period |

In each half the switch MS (1.26 / 0.15 um) has half-size dummies on both sides, gated by HOLD, and an always-off copy MC from the opposite input with gate and body on VSS. The bootstrap capacitor CB (5.5 x 5.5 um MIM, 74 fF at the high capacitor corner) has its top plate T charged from VDD through MPC (0.42 / 0.5 um, gate G) in hold, and its bottom plate BP is also the isolated p-well of every nfet that sees the boosted node. BP is grounded in hold and at the start of the track phase, and MBI (0.42 / 0.5 um) then drives it to the input slowly enough that it never leads the output. The pfets on T sit in an n-well NW. MW1 (gate G) holds NW at VDD while G is low, MW2 (gate VREF, one pfet threshold below VDD) connects NW to T once T rises above VDD, and CW, a 4 x 4 um MIM from NW to BP, carries the well with the bottom plate as CB carries T.

| phase | stage after TRACK | high during | drives |
| --- | --- | --- | --- |
| HOLD | 1 | hold | dummy gates, the BP grounding MBH and the G pull-down MGT |
| PRE | 2 | track, from the second stage | the next stage of the chain only |
| XEN | 4 | track, from the fourth stage | the pull-down of X with TRACK, which connects T to G, and, when low, the lift of X to VDD (MXP) |
| BPG | 7 | hold, and the first seven stages of track | MBG, which holds BP at ground until G has taken its charge |

TRACK itself drives the precharge of G from VDD through MGPA and MGPB. At the track edge G is first precharged to about one nfet threshold below VDD, then takes the rest of its charge from CB, and only then is BP released. At the hold edge HOLD grounds BP and pulls G down through the cascode MGC and MGT from the first stage, so the held value has settled well before it is read 0.5 ns after TRACK falls. doc/design_review.rst gives every device, the review of these choices and the open findings.

### Benches

The testbenches are drawn in xschem (xschem/tb_track.sch, tb_offset.sch, tb_thd.sch and tb_droop.sch), netlisted by `make netlist` into ngspice decks and listed as [[bench]] entries in signoff/sampler.toml. They read vcm, fs, t_track, t_read, r_source and c_load from the corner parameters of the limits file, drive VDD from an ideal source and every other port through those values, and use 100 ps TRACK edges. Run one bench at one corner with

    signoff sim signoff/sampler.toml track --corner ss_hot --schematic

| bench | prints | definition |
| --- | --- | --- |
| track | bw_ghz, gain0, boost_NNNNmhz_v | two normal periods, then TRACK high for 10 ns while 10 mVpp differential tones at 0.8, 0.9, 1.0, 1.1, 1.25, 1.5 and 2 GHz are applied in turn, one transient each in a control loop of one deck |
| offset | vos_mv | both inputs at vcm, OUTP minus OUTN read t_read after the third hold edge, 40 samples at tt with the mismatch draw on |
| thd | thd_dbc, idd_ua | a coherent record of 128 held samples after two warm-up periods, input at 63/128 of fs and 0.8 Vpp differential, each sample read t_read after its hold edge |
| droop | droop_mv, step_error_mv, switched_mv | +0.4 V DC for three periods, -0.4 V DC for three, then the full-scale square wave at fs/2 switching in mid-hold, with reads 0.5 ns and 0.5 ns plus t_read after each hold edge |
| stress | vmax_v, vbody_fwd_v, vbody_fwd_p_v | from the operating point with VDD on and both outputs at 0 V, eight periods each of the thd input, the 0.8 V differential square wave at fs/2 switching in mid-hold, +0.4 V DC and -0.4 V DC, with no time step longer than 5 ps |

The track deck reads the gain of each tone from the last five periods before TRACK falls, by projecting OUTP minus OUTN onto a sine and a cosine of the tone, and writes the frequency, the gain and the boost (G minus BP of the OUTP half) to track_gains.txt in its run folder. bench/track_fit.tcl, the bench's post script, fits 1/gain² against frequency² by least squares, takes the low-frequency gain from the intercept and reads the -3 dB point where the line reaches twice the intercept, which is exact for one pole. It stops with status 2 on a missing table, a line that is not three numbers, a gain that is not positive, a repeated tone, fewer than three tones, or a line that does not rise with frequency.

tests/tcl/track_bench.test runs the netlisted deck itself on RC stand-ins for the block. A single pole at 0.95 GHz reads within 1% and fails the bandwidth row, a pole at 1.00 GHz reads within 1%, poles at 0.99 and 1.01 GHz fall either side of the row, and two RC sections read within 0.5% of the least-squares line through the ladder's exact response, worked out in the test. tests/tcl/track_fit.test holds the fit to tables of known poles in both orders of the tones.

The thd deck finds each read time as a crossing of a clock source (100 ps edges) rather than a printed number, because ngspice prints numbers with six digits, and writes the 128 samples to thd_samples.txt in its run folder. The first line reads `# points 128 fs FS fin FIN`, and each following line holds the index and OUTP minus OUTN in volts. The same run prints idd_ua, the average current from VDD over the 128 periods. bench/thd.tcl, the bench's post script, takes the DFT of the record with no window, folds harmonics 2 to 9 into the first Nyquist zone, counts a bin that two harmonics share once, and prints thd_dbc. It stops with status 2 on a missing or unreadable file, a header that is not as above, fewer or more samples than the header gives, a line that is not an index and a finite value, a tone that does not fall on a whole bin to 1e-5 or shares a factor with the record length, and a harmonic that folds onto the fundamental or DC. The coherence tolerance is set by the six digits with which ngspice writes fs and fin.

bench/thd_numpy.py computes the same figure independently with numpy's FFT. `make test` runs it on the samples of every thd run that `signoff run` made (`thd_numpy.py --check build/signoff/sampler/spec/thd`), compares it with the figure that the Tcl script printed in the same run folder, and fails when they differ by more than 0.5 dB, when no run is found, or when a run lacks either figure. Both programs are held to the committed synthetic records of tests/cases/thd (a third harmonic at -60.000 dBc, and a second and a fifth harmonic at 20 log10(0.005) = -46.021 dBc) and refuse its bad records in the same way, in tests/tcl/thd.test and tests/python/test_thd_numpy.py.

The droop deck prints droop_mv, the larger change of OUTP minus OUTN from the early to the late read at +0.4 V and at -0.4 V DC, step_error_mv, the larger difference between the early read of a square-wave sample that follows a sample of the opposite sign and the early read of the DC sample of the same sign, and switched_mv, the larger change from early to late read of a square-wave sample whose input switches in mid-hold, in both directions. It also prints the signed parts of each figure.

tests/tcl/thd_bench.test and tests/tcl/droop_bench.test run both decks themselves on stand-ins for the block, with hand values worked in the tests. The thd stand-in is a cubic from the inputs to the outputs and a resistor from VDD, which reads within 0.05 dB of the hand THD and 0.5% of the hand current, reads 0.5 dB either side of the -55 dBc limit on the right side, and reads below -150 dBc with no cubic. The droop stand-in is a switch, a hold capacitor, a leak and a coupling capacitor on each half. Leaks to ground and to VDD on one half give unequal DC droops, and unequal switched droops with a coupling added, in both orders. A leak and a coupling sized 1% past and 1% inside their limits read on the right side, the step error of a slow switch reads within 3% of 0.8 exp(-t_track / tau), and a switch slow enough for about 1.05 mV reads past the step limit.

The stress bench is a command bench, bench/stress.tcl, because its figures depend on the devices of the netlist under test, schematic or extracted. It reads $SIGNOFF_NETLIST, flattens the subcircuits under `sampler` and collects every MOSFET with its drain, gate, source and body nets: every call of a kit nfet or pfet subcircuit and every M card whose model names an nfet, nmos, pfet or pmos. It writes its own deck around $SIGNOFF_HEADER and the netlist, saves every terminal net, runs one transient with a 5 ps ceiling on every step, and has ngspice measure the largest and smallest voltage between each pair of terminal nets. The TRACK edges, the stimulus and the outputs' starting point follow the table above. The sine peaks at the first hold edge, and each change of input falls in mid-hold with a 100 ps ramp.

| figure | definition |
| --- | --- |
| vmax_v | the largest voltage between any two terminals of any MOSFET |
| vbody_fwd_v | the largest excess of any nfet body over its source or drain |
| vbody_fwd_p_v | the largest excess of any pfet source or drain over its n-well |

Below the figures the bench lists the five devices with the largest voltages, one for each pair of nets, and names the device, the two terminals and the time of each maximum, over the whole run and again within the first period and within each input segment. It stops with status 2 when ngspice fails, when the transient did not run, when a terminal net was not saved, when a measure is missing or unreadable, and when the netlist cannot be read (a MOSFET without four nets, a call of a cell that the netlist lacks, a card outside any subcircuit, an M card whose model names no type, an .include that the bench cannot follow). Two variables change the run for design work: `STRESS_INPUT` picks the segments and their order from `sine square plus minus`, and `STRESS_CB_SCALE` multiplies the area of every bootstrap capacitor `xcb`. study/stress_variants.sh runs the variants of findings R6 and V5 of the plan's review (no square wave, and the bootstrap capacitor at plus and minus 15%, at ff_hot and ff_cold, and +0.4 V DC alone at ss_cold) and keeps each report in build/stress-study.

tests/tcl/stress.test runs the bench's reading and measuring on small netlists whose kit MOSFETs are stand-ins of high resistance, so that sources set every terminal. A peak on each of the six terminal pairs is read back with the device, the pair in the right order and the time. An RC-charged drain against a falling gate, an nfet body on a divider and a pfet well on a divider read within 2 mV and 1 mV of the hand values. Two devices with unequal peaks or body leads are compared in both orders, and so is the list of largest voltages, a peak 1 mV past each limit reads past it, and a terminal that the run did not save, a transient that cannot run and ten kinds of bad netlist stop the bench. The whole bench runs on a stand-in sampler whose only device sits between INP and INN, which reads 0.4 V in every segment, INP over INN at +0.4 V DC and INN over INP at -0.4 V DC.

doc/schematic_results.rst gives the figures of the benches at every corner: 2.04 GHz at ss_hot, the worst corner, an offset sigma of 0.42 mV at tt, at most 1.946 V between two terminals of a device (ff_cold), and body leads of at most 0.185 V for the nfets and 0.083 V for the pfets.

### Datasheet

    make datasheet

writes the datasheet of the track-and-hold at schematic level to build/datasheet/datasheet.md, with its plots of bandwidth, THD, supply current and droop against corner and of the 40 offset samples. CACE characterizes the block from cace/sampler.yaml, one CACE parameter for each bench, with the corner as the only condition (and the mismatch sample as a second one for the offset). The target starts from an empty build/cace, so it needs nothing that another target made. It runs at most four simulations at a time, or fewer on a smaller machine.

cace/prepare.py writes what CACE reads under build/cace. For each corner of signoff/sampler.limits.toml it writes a header with the same model cards, temperature and parameters as the one that signoff writes, one with the kit's mismatch models for the offset samples, and the corner's parameters as `SIGNOFF_*` variables for the stress bench. For each bench it copies xschem/tb_NAME.sch into build/cace/templates/NAME.sch and adds the header of `CACE{corner}`, the netlist that CACE writes of xschem/sampler.sch, and a last control line that hands the figures to cace/figures.tcl. The offset samples take seeds 1 to 40, as in `signoff run`. The stress template only runs bench/stress.tcl. The figures are handed on through cace/figures.tcl because ngspice takes every `>` in a `shell` line as its own redirection. It runs the post script of the bench in the run folder, reads the lines `name = value`, and writes the data file that CACE reads, in base units (Hz, V, A), because CACE scales each limit by the prefix of its unit but draws the limit on its plots unscaled. A figure that is missing or not a number leaves no data file, so CACE reports an error for that parameter.

CACE runs with `--nofail`, so that a missed row still reaches the datasheet. cace/datasheet.py then reads the data files of the run, writes the table of every row of the specification at every corner with its limit, adds the notes of cace/notes.md, and fails the target when any row, corner or plot has no figure. Area is the one row without a figure until the layout is drawn. CACE's own pages, sampler.md and sampler_schematic.md, are left beside it, and build/cace/runs holds every run folder with its deck and log.

Within `.ci/run` at commit b820e39, on a clean clone held to four cores, `make datasheet` took 326 s of the run's 14.6 minutes. A clean-build run on 8 cores used 17 minutes of processor time with the install of CACE, and on two cores (taskset -c 0,1) at commit d2aa1b7 it took 515 s of the 1193 s of `.ci/run`. `make test` runs it after `signoff run`, because CI then stays near 20 minutes on two cores, well inside the hour, and the check that every row has a figure is only worth having when it runs on every change. Both runs gave the same figures, which are those of doc/schematic_results.rst.

### Layout of the half

    make layout

draws `sampler_half` from layout/sampler_half.tcl into build/gds/sampler_half.gds, in about 2 s. The script places generator cells and kit transistors, draws the wells, rings and routing, and labels every port on metal in the top cell. `signoff run` checks it as a cell of its own against build/netlist/sampler_half.spice, the LVS netlist of xschem/sampler_half.sch.

| parameter | committed value | range | what it sets |
| --- | --- | --- | --- |
| switch_w | 1.26 um | 0.45 to 10 um | the width of MS and of its copy MC, drawn by the switch generator with half-width dummies |
| cb_side | 5.5 um | 2 to 30 um | the side of the bootstrap capacitor CB, a one-unit mimarray |
| cw_side | 4.0 um | 2 to 30 um, and about 1.5 um under cb_side | the side of the n-well capacitor CW, a one-unit mimarray |

Every value is on the 0.005 um grid, and the switch width on the switch generator's 0.01 um step. At the model's 0.42 um the dummies are as wide as the switch and the HOLD riser comes too close to the switch's metal1, so the range starts at 0.45 um. CW must stay low enough for CB's pin to pass over it, and the script stops with a message that names both sides when it does not. Switch widths of 0.45, 0.5, 0.55, 0.6, 0.63, 0.84, 1.26, 2.52, 5.04 and 10 um, capacitor sides of 8 and 6 um, and of 3.5 and 2 um with the narrowest switch, were drawn and passed drc. LVS then differs from the schematic only in the sizes, until the schematic follows.

| part | drawn by | placed |
| --- | --- | --- |
| MS with MDI and MDO | the switch generator, its ring on BP | lower left, in the deep n-well |
| MC with MCI and MCO | the switch generator, its ring on VSS | lower right, turned so that it mirrors MS about the channel between them |
| MBI, MXT, MXE, MXC, MGT, MGC | kit nfets in a row, in a p ring on BP | over MS, in the deep n-well |
| MBH, MBG, MGPA, MGPB | kit nfets in a row, in a p ring on VSS | over MC |
| MPC, MW1, MW2, MX1, MXP, MPT | kit pfets in a row, in an n ring and n-well on NW | over the VSS row |
| CB | mimarray, one unit, bottom plate and shield on BP, turned so that its pin faces the channel | over the deep n-well, on the left |
| CW | mimarray, one unit, bottom plate and shield on BP, turned the same way | over the deep n-well, beside CB and lower than CB's pin, which passes over it |

The deep n-well holds MS and the BP row, so that their isolated p-well is the net BP, which the two BP rings tap. An n-well ring overlaps its edge by 0.4 um outside and 1.03 um inside, with an n tap on VDD in the middle of the ring. The rings of the two rows lie on the top sides of the switches' own rings, whose contacts they keep. The NW well lies more than 4.5 um from the deep n-well, as the kit's rules require.

Every row has its source and drain tracks below it and its gate tracks above it, metal2 inside its ring at a 0.44 um pitch in the BP row and 0.64 um right of the channel, each net on one track that runs from its leftmost to its rightmost terminal. Drain and source are interchangeable, so each device is turned to share a net with its neighbour where it can, and two such terminals are joined under the row on metal1. A net that only joins two neighbours needs no track. Kit transistors are drawn with the gate contact on top only (`kit_device ... botc 0`), so that metal1 stubs run straight down from the drain and source and up from the gate, each to its track through a via1. Tracks of nets that leave a row run to a trunk, a metal3 line in the channel between the deep n-well and the right-hand column. Tracks from the left enter the channel on metal2, and tracks from the right on metal4, so that the two never meet. The drain, gate and dummy-gate bars of MS rise on metal3 to the IN, G and HOLD tracks of the BP row. The outputs of MS and MC meet on a metal2 bar between the two switches. Each ring is tied to its own track where the track crosses the ring's side toward the channel.

| port | label |
| --- | --- |
| IN, VDD, TRACK, HOLD, XEN | their trunks (metal3) |
| VSS | its track in the VSS row (metal2) |
| BPG, VREF | their gate tracks (metal2) |
| OUT | the bar between the switches (metal2) |
| INX | the drain bar of MC (metal2) |

The script also writes build/gds/sampler_half.features for the layout check: its own four rings (BP, VSS, NW and the VDD tap), and the rings, dummies and MIM units of its subcells moved into the top cell's frame. BP is labelled on its trunk, so that the check can follow the capacitors' shields to it.

tests/tcl/sampler_half_magic.test draws the half from the committed parameters and from a wider switch with larger capacitors, and refuses a missing size, a switch below the model's width, each size one grid step past its bound, a well capacitor one step too tall for CB's pin, a side off the 0.005 um grid and a parameter file that is not a dictionary, and draws the narrowest switch with the smallest capacitors that fit. doc/layout_notes.rst gives the area, the parasitics, the benches on the extracted half and the projection of the whole block.

### Extracted half

    make extracted-benches

runs the track, droop and stress benches on the block with both halves (xhp and xhn) taken from the extracted netlist of `sampler_half`, and the same benches on the schematic, at ff_cold, ff_hot and ss_hot. The clock chain, the hold capacitors and the testbenches stay those of the schematic. The target is outside CI. It depends on build/extracted/sampler_half.spice, which make writes with `signoff extract signoff/sampler.toml sampler_half` whenever the half's GDS or its LVS netlist is newer.

bench/extracted_half.tcl reads the extracted netlist, which must hold exactly one `.subckt sampler_half` with the schematic's ports in the schematic's order (VDD VSS IN INX OUT TRACK HOLD XEN BPG VREF) and nothing outside it but comments, `.global` and `.end`. It writes the following into build/extracted-benches:

| file | contents |
| --- | --- |
| sampler.spice | build/netlist/sampler.spice with its `sampler_half` replaced by the extracted one |
| tb_track.spice, tb_droop.spice | the netlisted decks with the same replacement, and nothing else changed |
| sampler_extracted.toml | a configuration that includes signoff/sampler.limits.toml, takes sampler.spice as the schematic of `sampler`, and copies the track, droop and stress entries of signoff/sampler.toml with the decks above |
| runs/VIEW/BENCH-CORNER | the run folder of `signoff sim` for each bench and corner, VIEW being extracted or schematic, with its printed output beside it in BENCH-CORNER.out |
| table.md | the coupling capacitances, and each figure on the extracted half and on the schematic with their difference |

The schematic of `sampler` is replaced as well as the decks, because signoff places the cell's schematic netlist ahead of the deck and ngspice keeps the first definition of a subcircuit, so a deck's own copy of `sampler_half` would be ignored. The stress bench, a command bench, reads the same netlist through $SIGNOFF_NETLIST. After the runs, the `sampler_half` in the cells.spice of every extracted run must hold as many capacitors, with the same total, as the extracted netlist, and no table is written otherwise.

Each of the 18 runs (nine on the extracted half, nine with `signoff sim signoff/sampler.toml BENCH --corner C --schematic`) is one `signoff sim` with `-j 1`, one ngspice thread and its own `--out` folder. At most as many run at once as the machine has cores (`EXTRACTED_JOBS=N` for make, `-cores N` for the script). The figures are read from the line that `signoff sim` prints for the run (`BENCH CORNER: name=value, ...`), to five significant digits. A run that misses a row of the specification still gives its figures. A run that fails or lacks a figure leaves no table, and the script then lists every such run and exits with 1.

| bench | figures |
| --- | --- |
| track | bw_ghz |
| droop | droop_mv, step_error_mv, switched_mv |
| stress | vmax_v, vbody_fwd_v, vbody_fwd_p_v |

The script also prints the coupling capacitance of the half from IN to OUT, from INX to OUT and from IN to INX, each the sum of every C card of `sampler_half` between the two nets in either order. A node `NET__N`, which extraction with resistance writes for a piece of a net, counts as NET. A C card must read `name node node value`, with the value a number or a number with an engineering suffix (5e-16, 0.5f).

The script stops with status 2 and a message before anything is run when the netlist is missing or unreadable, holds no `sampler_half` or more than one, gives it other ports, has a card outside it, has a C card that it cannot read, or lacks a net that a deck probes inside a half (G and BP of xhp, for the boost of the track bench). With `-simulate 0` it writes the decks and the configuration, prints the coupling and stops.

tests/tcl/extracted_half.test sums the coupling of a small netlist with capacitors in both orders of their terminals, pieces of an RC net, engineering suffixes and capacitors to other nets that must not count. It stops the script on each netlist above, and checks that every written deck holds exactly one `sampler_half`, the extracted one, with the schematic's text around it unchanged. It reads figures from the printed lines of good and failed runs, and refuses an extracted run whose cells.spice holds the schematic's half. It runs no simulation.

On a stand-in for the extracted netlist (the schematic's `sampler_half` with 0.5 fF from IN to OUT and 0.3 fF from INX to OUT), the target took 4 minutes on 8 cores.

## Generators

Every generator takes a dictionary of parameters, merges it with its defaults, checks each value against its range, the kit's drawing rules and the smallest width that the kit's models accept, and only then draws. A bad value stops the generator with a message that names the parameter, the value and the bound, and nothing is drawn. Each generator returns the cell name and a dictionary of its pins.

    source gen/pantile.tcl
    lassign [pantile::gen::switch sw1 {device nfet_01v8 w 0.84 l 0.15 nf 1}] cell pins

The generators run inside Magic, loaded with the kit's magicrc. Each generator is split as Magic's own sky130 device generators are, into `NAME_defaults`, `NAME_check` and `NAME_draw`, and `NAME_defaults` lists every accepted parameter. `NAME_params` merges the caller's values over the defaults and checks them, as the generator does before it draws, so a parameter file can be checked without Magic. The check includes every limit that combines parameters, such as the largest opening of a tap ring, and works it out with the plan's own arithmetic, so a set that `NAME_params` accepts is never refused by `NAME_draw`. `NAME_draw` refuses a cell that exists already. gen/pantile.tcl loads gen/common.tcl, gen/draw.tcl and one file for each generator, and stops with the path of any file that is missing.

A generator plans its raw-layer shapes in um before anything is painted, so the checks and the geometry are tested in tclsh without Magic. A plan is a dictionary with the keys `shapes` (a list of `layer llx lly urx ury`), `pins` (name to `layer llx lly urx ury`) and `uses` (name to the port use). Every coordinate is rounded to the 0.005 um grid where the shape is made. Only the procedures of gen/draw.tcl below touch Magic.

Every box handed to Magic must lie within ±110000 um of the origin, and `place_box` stops on a corner past it. Magic converts um with a single-precision scale factor, which puts a coordinate past 111848.1 um one internal unit (0.005 um) out. For the same reason `probe` and `kit_device` read what Magic drew in internal units, because Magic prints a value in um past 8192 um a thousandth of a um off.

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
| dummy_w | half of w, rounded down to 0.01 um, and at least 0.42 um | 0.42 um to w a finger, on a 0.01 um step |
| tap_width | 0.29 um | 0.29 to 1 um, on the 0.005 um grid |

The dummies have as many fingers as the switch. Every device width, dummies included, is checked against 0.42 um, the smallest width that the kit's models bin, because ngspice refuses a smaller device. A switch narrower than 0.86 um therefore has 0.42 um dummies by default. The 0.01 um step of w, l and dummy_w exists because the kit's generator centres a device on its origin, so an odd multiple of the 0.005 um grid would be drawn 0.005 um off. The tap ring is drawn from raw layers and needs only the grid.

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
| map | none | rows x columns net names, at most two nets, neither of them the ground net, and not two names that differ only in case |
| dummies | 1 | 1 for a ring of dummy units, 0 for none |
| shield | metal2 | metal1, metal2 |
| ground | VSS | a net name of letters, digits and underscores, not starting with a digit |
| column_gap | 0.84 um | 0.84 to 10 um, on the grid, the kit's MIM spacing at least |
| row_gap | 1.61 um | 1.61 to 10 um, on the grid, room for two metal4 tracks at least |

The top plates are routed on metal4 only, which limits the map to two nets. A map that is not common-centroid is drawn, and a warning on stderr names the centroid of each net.

| pin | layer | net |
| --- | --- | --- |
| one for each net of the map | metal4 | top plates |
| ground (VSS) | metal3 | bottom plates, dummies and shield |

### guardring

A closed tap ring around a given box, the opening. A p ring is p+ tap in the substrate, for nfets. An n ring is n+ tap, and an n-well 0.18 um larger than the ring covers both the ring and the opening, for pfets. Tap, li and metal1 run as one strip all the way around, and every contact is a single licon with an mcon on it, so that the metal1 of the ring carries the body net everywhere. The contacts are centred on each strip at the given pitch, none closer than 0.19 um to the end of a strip, and the two side strips leave the corners to the top and bottom ones. A side shorter than 0.55 um has no contact of its own and is tied through the corners.

The other generators (ccpair, resstring, pnparray) plan their rings with `guardring_plan`, which checks its parameters again, so a ring planned inside another generator stops on the same bounds.

| parameter | default | range |
| --- | --- | --- |
| type | p | p (substrate tap), n (n-well tap) |
| box | 0 0 2 2 | llx lly urx ury of the opening in um, on the 0.005 um grid, each within ±100000 um, 0.5 to 1000 um wide and high |
| width | 0.29 um | 0.29 to 5 um, on the 0.005 um grid |
| pitch | 0.5 um | 0.36 to 10 um, on the 0.005 um grid |
| net | VSS | a net name of letters, digits and underscores, not starting with a digit |

The 0.36 um pitch is one cut and the 0.19 um mcon spacing. Contact centres are placed in whole grid steps, so the spacing between neighbours is exactly the pitch, and a strip whose centre falls between two grid steps has its contacts 0.0025 um off centre. A ring of any width has one row of contacts along its middle.

| pin | layer | net |
| --- | --- | --- |
| the net (VSS) | metal1 | the whole bottom strip, use ground for a p ring and power for an n ring |

The plan also returns `outline`, the outer box of the tap for a p ring and of the n-well for an n ring (the p+ implant reaches 0.125 um past the tap in the GDS), `contacts`, the number of licon cuts, and one ring feature with the outer box of the tap and the width.

### ccpair

Two matched nfet_01v8 or pfet_01v8 devices, A and B, interleaved in common centroid over one or more rows, for a differential pair or a current mirror. Each row is one strip of diffusion drawn from raw layers, with every finger of A and B in it and `dummies` dummy fingers at both ends, inside a body tap ring drawn by guardring at its smallest contact pitch (0.36 um). Magic paints a transistor where poly crosses the diffusion, and the implants are generated when the GDS is written.

Every drain is shared by two fingers of one device, so the fingers of a device come in pairs. A row holds the same number of pairs of A and of B. The pairs are ordered ABBA (repeated) when that number is even and ABAB otherwise, and every second row swaps A and B, so the centroids of A and B coincide in x and in y. The pattern is refused, with the reason, when the fingers are odd, when the pairs do not split evenly over the rows, or when an odd number of rows each holds an odd number of pairs, because no order can balance those. `ccpair_centroids` computes both centroids from the pattern, and every plan carries them in um under the key `centroids`.

The dummy fingers lie in the same diffusion as the devices, so they are w wide and the model minimum on w holds for them. Each dummy has both diffusion terminals on S and its gate on B, which holds an nfet in the substrate or a pfet in its n-well off.

The wiring of A is the mirror image of that of B. DA and GA leave each row to spines on the left, DB and GB to spines on the right, and each gate bar crosses an S spine on a metal2 jumper. Every second row is turned upside down, so the rows face each other with their gate contacts or with their sources, and each device's drain crosses the gate bars in half of the rows. Each pair of spines runs the same length. In the netlist that `signoff extract signoff/sampler.toml ccpair_demo` writes, the wiring is 3.04 fF on DA against 3.00 fF on DB, and 3.47 fF on GA against 3.46 fF on GB.

| parameter | default | range |
| --- | --- | --- |
| device | nfet_01v8 | nfet_01v8, pfet_01v8 |
| w | 1.0 um | 0.42 to 10 um a finger, on the 0.005 um grid |
| l | 0.5 um | 0.15 to 4 um, on the grid |
| fingers | 4 | 4 to 64 fingers of each device, a multiple of 4, with fingers / 2 a multiple of rows, and fingers / 4 a multiple of rows when rows is odd |
| rows | 2 | 1 to 8 |
| dummies | 1 | 1 to 4 dummy fingers at each end of every row |
| tap_width | 0.29 um | 0.29 to 1 um, on the grid |
| w, l, fingers, rows, dummies | | every diffusion within 15 um of a contact of the ring (LU.2 for an nfet, LU.3 for a pfet) |

A finger count that is not a multiple of 4 gives an odd number of pairs, which no row count can balance, so 4 is the smallest count that can be drawn. The ring's contacts run along the middle of the ring, and the reach is counted from there. A pair whose rows would reach further into the opening is refused by `ccpair_params`, with the advice to use fewer fingers a row or fewer rows.

| pin | layer | net |
| --- | --- | --- |
| DA, DB | metal2 | drains of A and B, spines on the left and on the right |
| GA, GB | metal1 | gates of A and B, spines on the left and on the right |
| S | metal1 | shared source and both terminals of every dummy, spine on the left (a second S spine on the right joins the same bars) |
| B | metal1 | body and every dummy gate, on the ring's lower strip |

The layout's features are the ring and the channel of every dummy finger (`dummy centroid`). signoff's lvs does not drop a dummy whose drain and source are on S and whose gate is on B, so the schematic of ccpair_demo carries the four dummies as one device (MD) beside MA and MB.

### resstring

A string of equal res_high_po segments with a tap at every node and a dummy segment at each end of the row, inside a p tap ring. The segments stand side by side and are joined end to end on metal1, alternately at the bottom and at the top, so the string runs as a serpentine. Each node has a via1 and a metal2 pad, which is its pin, so that a tap can be reached over the ring's metal1. The dummies have the width and length of the segments, and both ends of each dummy are tied on metal1 to the ring, so they sit on B and carry no current. The ring is drawn by guardring with a contact pitch of 0.5 um, 0.48 um from the end contacts (poly.9).

| parameter | default | range |
| --- | --- | --- |
| width | 0.35 um | 0.35, 0.69, 1.41, 2.85 or 5.73 um, the widths that the kit models |
| length | 4.06 um | 0.51 to 50 um, on the 0.005 um grid |
| segments | 4 | 1 to 64 |
| spacing | 0.48 um | 0.21 to 10 um between bodies, on the grid |
| tap_width | 0.29 um | 0.29 to 5 um, on the grid |
| segments, width, spacing | | a ring opening of at most 1000 um across, which is (segments + 2) x width + (segments + 1) x spacing + 0.96 um |

length is the l of the kit's model. Magic extracts l as the drawn body plus 0.16 um, so the body between the two 2.16 um end contacts is drawn 0.16 um shorter than length. The shortest segment, 0.51 um, gives a body as long as the narrowest width (P+ poly.1a). The smallest spacing is the poly spacing of poly.2, and the default is the spacing that the kit's own device generator uses. The 0.96 um in the opening is the ring's 0.48 um space on both sides, and 1000 um is the largest opening of guardring. Only 5.73 um segments can reach the limit, at 63 or 64 segments and a wide spacing (64 of them fit up to a spacing of 9.55 um).

| pin | layer | net |
| --- | --- | --- |
| T0 | metal2 | start of the string, at the bottom of the first segment |
| T1 to TN-1 | metal2 | node between segment k and segment k + 1, at the top for odd k |
| TN | metal2 | end of the string, at the top when N is odd |
| B | metal1 | tap ring, both dummies and the substrate under the string |

The layout's features are the ring and the body of each dummy (`dummy resistor`). signoff's lvs drops a resistor whose ends are shorted, in the layout and in the schematic alike, so a missing dummy passes lvs and only the layout check can find it. A merged tap or a dummy on another net fails lvs.

`make resistance` compares each segment of the extracted resstring_demo with a hand value. It reads the width, the length and the segment count from layout/resstring_demo.params, the file that the demo is drawn from, and runs ngspice on the netlist that `signoff extract` writes, with the kit's tt models at 27 C. T0 and B are held at ground and 10 uA is driven into the last tap, so every segment is measured between its two taps in one run. The check passes when every segment lies within 10% of the hand value. It refuses a tolerance of 0.5 or more, at which half the hand value would pass.

The hand value is read from the kit's own card for res_high_po (the tt section of the combined library and the files it includes), not typed in. Each resistor of the card is taken as its sheet resistance times length over width, with the model's temperature terms, and the resistors must run in series from one terminal to the other. At the drawn 0.35 um width this gives a body of 325 Ohm/sq, 0.247 um longer and 0.024 um narrower than drawn, and a head of 345.8 Ohm/sq over one square of the effective width plus 0.156 um. The sheet resistance alone would give 3.77 kOhm, which lies 25% below the hand value and therefore fails.

The table below is the output of `make resistance` in a run of `make test`, after `signoff extract signoff/sampler.toml mimarray_demo resstring_demo`.

| element | sheet | length | width | temperature factor | resistance |
| --- | --- | --- | --- | --- | --- |
| rhead | 345.831 Ohm/sq | 1.0000 um | 0.4820 um | 1.000000 | 717.56 Ohm |
| rbody | 325.000 Ohm/sq | 4.3070 um | 0.3262 um | 0.998469 | 4285.22 Ohm |

| taps | devices | hand value | measured | error |
| --- | --- | --- | --- | --- |
| T0-T1 | 1 | 5002.78 Ohm | 5002.78 Ohm | +0.00% |
| T1-T2 | 1 | 5002.78 Ohm | 5002.78 Ohm | +0.00% |
| T2-T3 | 1 | 5002.78 Ohm | 5002.78 Ohm | +0.00% |
| T3-T4 | 1 | 5002.78 Ohm | 5002.78 Ohm | +0.00% |

The hand value and the simulation use the same model, so they agree to the digits that ngspice prints. The check therefore finds faults in the extraction and the wiring (a wrong length or width model, a segment shorted, doubled or joined to the wrong tap), not in the model. The extracted netlist holds no wiring resistance, so the measured value is the devices alone.

The bench stops with exit code 2 and a message when the netlist or the parameter file is missing or garbled, when a tap that the segment count implies is not a port, when the models cannot be read or hold a card term that the hand value does not take, when ngspice fails, or when a segment's value is missing from its log. The tests in tests/tcl/resstring_res.test work the hand value out for a card with round numbers and for the kit's card, and run the bench on small netlists in tests/cases/resstring/.

### pnparray

A 3 x 3 array of pnp_05v5 devices drawn from raw layers, for a bandgap or a temperature sensor with a 1:8 emitter ratio. The centre device (Q1) has its emitter on E1, and the eight devices around it (Q8) are in parallel on E8. Each device is a square p+ emitter in its own n-well base, inside an n+ base tap ring, and the nine bases are joined on metal1 to B. The collector is the substrate, tapped by one p+ ring around the whole array (C). B is kept apart from C, so that the cell above can tie the bases to the collector, as a bandgap does, or bias them.

Both kinds of ring are drawn by guardring. The n-well of each base ring is drawn as Magic's pnp layer, which Magic writes as NWELL under PNPID and extracts as the device. Magic names the model by the emitter area, sky130_fd_pr__pnp_05v5_W0p68L0p68 for 0.4624 um2 and sky130_fd_pr__pnp_05v5_W3p40L3p40 for 11.56 um2, so no other emitter is accepted. The emitter lies 0.345 um inside its base tap and the well reaches 0.18 um outside it, as in the kit's own pnp_05v5 cells, to which the models were fitted. The collector tap keeps 0.13 um from every well.

| parameter | default | range |
| --- | --- | --- |
| emitter | 0.68 um | 0.68 or 3.40 um |
| spacing | 1.27 um | 1.27 to 10 um between neighbouring n-wells, on the 0.005 um grid |
| ring_width | 0.36 um | 0.29 to 2 um, on the grid, for the base rings and the collector ring alike |
| pitch | 0.5 um | 0.36 to 10 um, on the grid, contact pitch along every ring |

The emitter is contacted over its whole area and does not follow pitch. At the default pitch each base ring of a 0.68 um device has 12 contacts, as the kit's cell has.

E8 runs on metal2 along the top and bottom rows and the left column, and down the right column to its middle device. This leaves the gap between the middle and bottom rows open on the right, where E1 leaves the centre device without crossing E8.

| pin | layer | net |
| --- | --- | --- |
| E1 | metal2 | emitter of the centre device, a lead on the right |
| E8 | metal2 | emitters of the eight outer devices, a lead on the right |
| B | metal2 | the nine bases, a lead on the left |
| C | metal1 | collector, on the lower strip of the p+ ring |

## Demo cells

Each demo cell is drawn by a script in layout/ from the parameter file beside it (layout/CELL.params). It has a schematic in xschem/ drawn apart from the layout and is listed in signoff/sampler.toml.

| cell | contents | size | wiring |
| --- | --- | --- | --- |
| switch_demo | nfet_01v8 switch, W = 0.84 um, L = 0.15 um, two 0.42 um dummies | 4.97 x 3.79 um, 18.84 um2 | 5.1 fF |
| mimarray_demo | 4 x 4 units of 2.1 x 2.1 um, OUTP and OUTN in common centroid, 20 dummy units | 19.65 x 24.10 um, 473.6 um2 | 57.2 fF |
| guardring_demo | nfet_01v8 in a p ring on VSS beside a pfet_01v8 in an n ring on VDD, both devices W = 0.84 um, L = 0.15 um, rings 0.29 um wide at a 0.36 um pitch around 1.4 x 2.4 um openings | 4.79 x 3.34 um, 15.98 um2 | 3.6 fF |
| ccpair_demo | nfet_01v8 pair, W = 1.0 um, L = 0.5 um, 4 fingers each over 2 rows (AB over BA in finger pairs), 4 dummies | 8.78 x 7.25 um, 63.66 um2 | 12.9 fF |
| resstring_demo | four res_high_po_0p35 segments of L = 4.06 um, 5.00 kOhm each at tt (`make resistance`), two dummies on B | 6.29 x 10.01 um, 62.96 um2 | 3.9 fF |
| pnparray_demo | 3 x 3 pnp_05v5 with 0.68 um emitters, Q1 in the centre and Q8 around it | 11.87 x 11.12 um, 131.99 um2 | 14.6 fF |

The sizes and wiring capacitances are the figures of `signoff run signoff/sampler.toml` (the figures line and the pex check), in which every demo cell passes drc, lvs and pex. A size is the bounding box of every GDS layer, implants included, so the switch's tap ring itself is 4.72 x 3.54 um.

`make mimcap` compares the capacitance of each net of the extracted mimarray_demo with a hand value. It reads the unit size and the unit count of each net from layout/mimarray_demo.params, the file that the demo is drawn from, runs ngspice on the netlist that `signoff extract` writes, and passes when the measured capacitance less the extracted wiring lies within 10% of the hand value. The hand value takes the kit's tt model of cap_mim_m3_1 as 2.0 fF/um2 over the drawn plate grown by 0.15 um in width and length, which is 10.125 fF for a 2.1 um unit.

The table below is the output of `make mimcap` in a run of `make test`, after `signoff extract signoff/sampler.toml mimarray_demo`.

| net | units | hand value | wiring | measured |
| --- | --- | --- | --- | --- |
| OUTP | 8 | 81.0 fF | 25.4 fF | 106.4 fF |
| OUTN | 8 | 81.0 fF | 25.4 fF | 106.4 fF |

Of the 25.4 fF of wiring on each output, 9.05 fF lies between OUTP and OUTN, mostly where their metal4 tracks run 0.4 um apart between rows. Each side of a differential hold therefore sees about 115 fF and not 81 fF, which the offset study must count.

## Layout check

`make check` runs check/layout.py, a KLayout Python program, on every demo cell and on `sampler_half`. The plan has the check written in Tcl, as it was until the generators' largest MIM array (113 MB of GDS) showed that a GDS reader and joins in Tcl cannot keep the check's time linear in the shapes, so the check now reads and works the geometry through KLayout's database, and the parameters are still read through the Tcl generators. RC extraction cannot see what it checks, because a dummy with shorted terminals and a tap ring with a gap or without contacts leave the netlist unchanged. Each cell is given with its generator and its parameter file, or with `schematic` and its LVS netlist:

    /usr/bin/python3 check/layout.py --cell build/gds/switch_demo.gds switch layout/switch_demo.params

The check reads the GDS with KLayout and flattens every subcell. The generator's plan also lists the rings, dummies and MIM units that it drew, and the layout script writes that list beside the GDS as build/gds/CELL.features, one feature a line in um. The list tells the check where each feature is meant to be, but what must be there is found from the drawing and from the parameters, so a generator that leaves a feature out of both its paint and its list is still caught.

| requirement | derived from | a finding when |
| --- | --- | --- |
| every MOS channel (poly over diffusion), every res_high_po body (poly under the poly-resistor marker, 66/13) and every pnp emitter (p diffusion in an n-well that no poly crosses) lies inside a closed ring of the right type | the drawing: a closed ring is an opening of the merged p tap (tap and psdm outside any n-well) or n tap (tap, nsdm and n-well) | a device lies in no such opening; a channel, body or emitter in an n-well needs an n ring, and every other one a p ring |
| every closed tap loop is a listed ring | the drawing and the list | an opening that is not the inside of a listed ring of its type, because the contacts of an unlisted loop would go unchecked |
| each listed ring is closed | the list's box and width | tap, the ring's implant or, for an n ring, the n-well leaves any part of a side uncovered, down to one 0.005 um grid step |
| each side of a listed ring carries li and metal1 straps | the list's box and width | li or metal1 leaves a gap in a 0.17 um band along the middle of the side, which runs from corner to corner |
| each side of a listed ring carries licon and mcon at the ring's pitch | the pitch in the list, which the generator draws, and the guardring generator's 0.19 um margin at each end of a side | a side with room for a cut has no licon or no mcon, or the cuts leave a run of missing cuts longer than one pitch: between two neighbours, more than two pitches from centre to centre, at an end, more than 0.275 um plus 1.5 pitches from the end to the first centre, and around a corner, end runs of the two sides that add up to more than one pitch |
| the number of devices and dummies | the parameters, through the generator's own parameter check (check/params.tcl) | the drawn count differs, as in the table below |
| every listed dummy is drawn | the list | poly or diffusion does not cover the whole channel box of a dummy finger, or poly and the poly-resistor marker do not cover the whole body of a dummy resistor |
| every MIM plate keeps its shield | the list, and every capm plate in the drawing | a plate is not a listed unit, the shield layer does not cover the whole unit, or the net of the shield under it, traced through metal and vias, carries no label of the listed net or also carries the label of another net |

| generator | MOS channels | resistor bodies | pnp emitters | MIM plates | closed rings |
| --- | --- | --- | --- | --- | --- |
| switch | nf + 2, of which 2 are dummies | 0 | 0 | 0 | 1, p for an nfet and n for a pfet |
| ccpair | 2 fingers + 2 rows dummies, of which 2 rows dummies are dummies | 0 | 0 | 0 | 1, as for the switch |
| resstring | 0 | segments + 2, of which 2 are dummies | 0 | 0 | 1 p |
| mimarray | 0 | 0 | 0 | (rows + 2 dummies) x (columns + 2 dummies) | 0 |
| pnparray | 0 | 0 | 9 | 0 | 9 n and 1 p |
| guardring (its demo cell) | one for each ring of the parameters | 0 | 0 | 0 | the rings of the parameters, by type |
| schematic (the half of the track-and-hold) | nf times m of every MOSFET of the cell's subcircuit in its LVS netlist, of which those with drain on source and body on another net are dummies | res_high_po instances | pnp instances | MIM units (m times mf) | not counted, but every closed loop must be listed |

The dummies are counted as what is drawn beyond the active devices, and the list must name the same numbers of rings, dummies and MIM units. `sampler_half` is checked with `schematic` in place of a generator and build/netlist/sampler_half.spice in place of a parameter file. A MOS capacitor, whose drain, source and body are one net, is an active device there, not a dummy. In the connectivity of the shield, a via3 that lands on a MIM plate joins the plate and metal4, not metal3. A net is named by the labels of the top cell where it has any, and otherwise by those of its subcells, because a subcell's port label names only its own piece of the net (the switch's ring B is BP in the half). Nets are traced from the shield through box queries on each cut layer, so that the time grows with the shapes and not with pairs of them. The check takes 1.7 s on tests/cases/layout/array16.params, a 16 x 16 array of 30 um units with its ring of dummy units (113 MB of GDS, 1.77 million via3 cuts), drawn by `make check-bench`.

The check prints one line per finding with the cell and the place in um, then a count for each cell. It exits with 1 on any finding, and with 2 when a layout, its feature list or its parameter file is missing, empty, unreadable or garbled, when the GDS places a structure that it does not hold, when the parameters fail the generator's own check, or when the generator is not one that the check can count for.

The check allows one missing cut in a row, because a run of exactly one pitch is within the rule. A generator that lists a ring at a wider pitch than it draws is not caught either, because the pitch comes from the list.

tests/python/test_layout_check.py draws small cells with KLayout, each clean for its generator's counts and then changed once, and runs the check on them. Its rings come from the guardring generator's own plan. It covers every feature removed, a ring and an implant with a gap of one grid step, contacts missing over exactly one pitch (which passes) and one pitch more (which fails) in the middle, at the ends and around the corners of a side, cut straps, devices outside their rings, unlisted loops, counts one above and one below the parameters, shields that are short, float, sit on another net or join two nets, a placement of a structure that the stream lacks, subcells placed turned, mirrored and arrayed, and missing, empty, cut and garbled files. tests/tcl/layout_magic.test runs the check on cells that Magic draws through the generators, each clean and with one feature taken out.

## Fault draw

The fault draw scores the layout check against faults that are planted at random in copies of the demo layouts. It is run by hand, outside `make test`:

    make fault-draw SEED=20261221 COUNT=24

study/fault_draw.py draws COUNT faults (24 by default) with Python's `random.Random(SEED)`, so the same seed draws the same faults from the same layouts. For each fault it picks a kind, then a demo cell that has the feature in question, then the feature, the variant and the place. Rings, dummies and MIM units are taken from CELL.features, and the cuts and straps of a ring from the layout. A slot, a strip or a moat is drawn on the 0.005 um grid, from one grid step up to the whole side or box, spread evenly over decades so that narrow faults are drawn as often as wide ones.

| kind | what is planted |
| --- | --- |
| ring tap | a slot across one side of a tap ring, in tap (65/44) alone or together with the ring's implant (psdm 94/20 or nsdm 93/44) or, for an n ring, its n-well (64/20) |
| ring contacts | a run of 1 to all consecutive licon (66/44) or mcon (67/44) cuts along one side of a ring, or of both, removed, or a slot cut across the li (67/20) or metal1 (68/20) strap of one side |
| dummy | the poly (66/20) or diffusion (65/20) of a dummy finger, or the poly or the poly-resistor marker (66/13) of a dummy resistor, erased over the whole listed box or over a strip along one of its edges |
| shield | part of the metal1 or metal2 shield under a MIM unit cut away, the vias that tie the shield removed, or a moat cut in the shield around one unit so that the part under it floats |

Each fault is planted into its own copy, build/fault-draw/NNN/CELL.gds, with CELL.features copied beside it unchanged. The copy's top cell is flattened with KLayout first, because a shape erased in a subcell would otherwise be erased from every instance. Nothing in the generators or the check changes for a fault.

The check is run on each copy alone, from the top folder of the repository. The command is `/usr/bin/python3 check/layout.py --cell {gds} {generator} {params}` by default and is replaced with `--check` (`CHECK=` for make), where `{gds}`, `{cell}`, `{generator}` and `{params}` are filled in for each copy. For example, a check under work in another clone is scored with `make fault-draw SEED=1 CHECK='/usr/bin/python3 ../other/check/layout.py --cell {gds} {generator} {params}'`. Every cell that has a fault is also copied flat without one into build/fault-draw/unplanted/ and checked first. A finding on that copy would pass for a catch, so the faults of a cell whose unplanted copy does not pass cleanly are reported as errors.

| verdict | result of the check on the copy |
| --- | --- |
| caught | exit status 1, with at least one line that begins with `CELL: ` |
| survived | exit status 0 |
| error | anything else: exit status 2, exit status 1 without a finding, a crash, no output at all, or a command that cannot be started |

build/fault-draw/report.txt has one tab-separated line per fault with its number, cell and kind, what was planted with its coordinates in um, the exit status, the verdict and the first finding (or the line that explains an error). A summary follows with the seed, the count, the numbers caught, survived and in error, the result of each unplanted copy, and the faults that survived or gave an error. The draw stops with exit status 2 and a message, before anything is checked, on a seed or count that is not a whole number (the count from 1), on an unknown cell given with `--cell`, and on a missing or unreadable layout or feature list. The tests in tests/python/test_fault_draw.py plant every kind into a small layout that they write with KLayout.

`--fault N` plants only the numbered fault of the draw and exits with 1 unless the check catches it, so that a fault of a draw can stand as a test case. `make fault-draw SEED=20261221 COUNT=24` caught all 24 of its faults, and `study/fault_draw.py --seed 20261221 --count 300` caught 298 of 300. The two that survived, numbers 79 and 213, each take one licon from a side of a ring, which the ring rule allows. A third, number 114, took one mcon from a side and the corner mcon of the next side beside it, and survived until the corner rule was added. `make test` replays all three as draw-079, draw-114 and draw-213, and tests/misses lists the two that survive.

## Offset study

The offset study chooses the hold capacitance and the switch width of the track-and-hold. It runs the hand offset model of the document's section 3.4.1 on kit values that ngspice measures from the kit's models, sizes the switch for 1 GHz at every corner, and checks the model against an ngspice Monte Carlo of the driven switch. doc/offset_study.rst gives the model, the measured kit values, the knees and the choice, 43 fF with the 0.84 um switch.

    make study

runs it outside CI in about 2.5 minutes on 8 cores. It runs the plot with /usr/bin/python3, whose matplotlib tools/setup installs from the distribution's packages, and writes its tables to build/study and the plot to doc/offset_study.png, which is committed. `make study-unit` runs only the study's tests, which `make test` also runs.

| file | contents |
| --- | --- |
| study/kit.tcl | the corners of the limits file, the measuring decks and the reading of their logs |
| study/model.tcl | the model: interpolation over width, node capacitance, bandwidth, sizing and the terms of equations 3.9 to 3.15 |
| study/sweep.tcl | the driver: the sweep, the Monte Carlo and small-signal decks, the knees and the choice |
| study/plot.py | the plot, from the tables in build/study |

Every ngspice run has its own folder under build/study and one thread, and `spice::run_all` (bench/spice.tcl) spreads the runs over the cores (`-cores N` of study/sweep.tcl, all by default). The logs in tests/cases/study are copies, renamed to .out, of the logs of one run of `make study`: the kit measurements at tt and ss_cold, the Monte Carlo at tt and 40 fF, and the small-signal run at tt and 43 fF.

## Layout

| path | contents |
| --- | --- |
| gen/ | the generators, loaded by gen/pantile.tcl |
| layout/ | Magic scripts that draw the demo cells and the half of the track-and-hold into build/gds/, and their parameter files |
| xschem/ | schematics of the demo cells and the track-and-hold, and the track-and-hold's testbenches, netlisted into build/netlist/ |
| bench/ | the track bench's line fit, the stress bench, the benches on the extracted half, and checks on extracted views |
| check/ | the layout check, and the reading of a cell's parameters through its generator |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| study/ | the offset study, study/stress_variants.sh, the stress variants of the plan's review, and study/fault_draw.py, the fault draw of the layout check |
| study/probes/ | small ngspice decks behind the second review of the plan and, in review3/, behind the review of the track-and-hold, described in doc/design_review.rst, and in layout1/ the probes of the first layout of the half |
| doc/ | the design review, the offset study, the schematic results and the layout notes |
| tests/ | tcltest cases, their inputs in tests/cases/, the list of kept misses, and the test runner |
