Design review
=============

The sampler is a differential bootstrapped track-and-hold on SKY130 at 1.8 V, built from the generators of
pantile-sampler and planned in *pantile-sampler architecture*. The plan was reviewed against the locked
specification before any design work, as recorded in *Design review of the plan*. Every finding of that review
changed the plan, and no limit was eased. A second review of the plan found three more cases, which were checked
with single kit devices and are listed after the first.

A finding is closed only by the test or run in its last column. That column reads "open" until the part it
exercises is built. The generators, their demo cells, the offset study, the schematic of the track-and-hold and
its track, offset, thd, droop and stress benches exist so far, and so does the layout of one half. The layout of
the whole block does not.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 28 26 22

   * - id
     - finding
     - severity
     - failing case
     - fix in the plan
     - test or run, status
   * - R1
     - Pulling the gate down first at the hold edge overstresses the pfet at the top plate.
     - high
     - At ff_hot with INP at 1.1 V and a boost of 1.61 V, the top plate and G are at 2.71 V in track. If G falls
       while the bottom plate floats, the pfet between top plate and G sees 2.71 V from drain to source and from
       body to drain. Releasing the bottom plate first puts 2.7 V between gate and body of the switch instead.
     - No edge order is used. Two bounds must hold at every instant, V(top plate) - V(G) at most 1.95 V and
       V(G) - V(bottom plate) at most 1.95 V, and G and the bottom plate are pulled down from the same hold
       phase (*pantile-sampler architecture*, Circuit).
     - Stress bench at ff_hot with +0.4 V DC and at ss_cold with -0.4 V DC, with a 5 ps time step at the TRACK
       edges, naming the device and terminal pair at the maximum. Run on the schematic (*Tests of the plan's
       findings*), open until the layout is extracted.
   * - R2
     - A clock doubler in the charging path puts twice VDD between gate and body.
     - high
     - At ff_hot in hold, the doubler drives the gate of the charging nfet to 3.78 V while its isolated p-well
       is at 0 V.
     - There is no doubler. The top plate is charged from VDD by a pfet in the top-plate n-well, gated by G.
     - Schematic stress run at ff_hot and ff_cold before layout, then the stress row on the extracted netlist.
       The schematic run is done (*Tests of the plan's findings*), the extracted one is open.
   * - R3
     - The bandwidth bench reads 5 to 6% high.
     - high
     - A single pole at 0.95 GHz is already 0.30 dB down at a 0.25 GHz reference tone. The bench then looks for
       -3.30 dB and interpolates 1.01 GHz, which passes.
     - The reference tone is at 20 MHz, tones are added around 1 GHz, and 1/gain squared is interpolated
       linearly in frequency squared (*pantile-sampler architecture*, Specification).
     - RC stand-ins with a pole at 0.95 GHz, which must read within 1% and fail, and at 1.00 GHz, which must
       read within 1%. The track bench reads them as 0.947 and 0.997 GHz in tests/tcl/track_bench.test, which
       runs in CI (*Tests of the plan's findings* below). Closed.
   * - R4
     - The switch-width fault crashes the simulation instead of failing the bandwidth row.
     - medium
     - The smallest switch with half-size dummies is 0.84 um. Halving it asks for 0.21 um dummies, which ngspice
       refuses ("could not find a valid modelname"), and a crash is no catch for signoff.
     - Every device a generator draws, dummies included, is checked against the model minimum of 0.42 um. The
       switch_w_halved fault halves the switch and keeps the dummies at their drawn width
       (*pantile-sampler architecture*, Generators and Faults).
     - A tcltest case at 0.41 um must stop the generator, built in the first-cells issue. The fault run must
       report a failing bandwidth figure and no error, open.
   * - R5
     - The corners miss the slowest case for tracking and the most stressed one.
     - medium
     - At the boosted gate drive, a 0.84 um switch has 1.23 kohm at ss and -40 C but 1.98 kohm at ss, 125 C and
       1.71 V. With 90 fF that is 1.33 GHz at ss_cold and 0.85 GHz at ss and 125 C. High MIM capacitance at
       1.89 V raises the boost by about 58 mV over ff_hot.
     - The corners ss_hot (ss, 125 C, 1.71 V, high) and ff_cold (ff, -40 C, 1.89 V, high) are added to the
       locked specification (*pantile-sampler architecture*, Corners).
     - Bandwidth row at ss_hot, 2.04 GHz on the schematic, and stress row at ff_cold, 1.946 V on the schematic
       (*Schematic results*), both open until the layout is extracted.
   * - R6
     - The stress stimulus has no full-scale step, and the boost has no ceiling.
     - medium
     - When track starts, G reaches the input plus the boost while the output still holds the old sample. A
       0.4 V step with a boost of 0.92 VDD at ff_hot gives 1.96 V from gate to drain, and the first track edge
       after power-up reached 1.985 V in a rough probe. Eight periods of the near-Nyquist input step by only
       0.24 V.
     - The stress stimulus adds a 0.8 V differential square wave at fs/2 that switches in mid-hold, and starts
       from power-up with empty hold capacitors. The stress row sets a ceiling on the boost, and the rise of G
       is slowed until the output settles.
     - Stress bench at ff_hot and ff_cold with and without the square wave, and with the bootstrap capacitor at
       plus and minus 15%. Run on the schematic (*Tests of the plan's findings*), open until the layout is
       extracted.
   * - R7
     - The CI time budget was converted wrongly.
     - high
     - 25 minutes on 8 cores is 200 core-minutes, which is at least 100 minutes on 2 cores. Every ngspice run
       loads the kit's models (about 12 s here), the plan needed about 106 runs, and the 1080 Monte Carlo runs
       of the study alone take 3.6 CPU-hours.
     - The whole signoff run is held to 45 minutes on two cores (taskset -c 0,1). Benches are merged, with the
       tones in one deck, both droop inputs in one deck and the supply current read from the thd run. The study
       runs outside CI and its chosen values are committed (*pantile-sampler architecture*, Tests and budgets).
     - A recorded timing of ``signoff run`` under taskset -c 0,1 with every change to the benches. The first
       figure has no bench in it: ``taskset -c 0,1 make test`` on a fresh clone of commit 8190f29 took 43 s
       of wall time (203 cases, the two demo cells through signoff run). With the six generator demos, the
       layout check, its two faults and the resistance bench, ``taskset -c 0,1 bash .ci/run`` with an empty
       HOME on a fresh clone of commit c5d3770 took 100 s (653 cases). The offset study runs outside CI:
       ``make study`` at commit ebbe0e6 made 103 ngspice runs (65 kit measurements, 33 Monte Carlo runs of 40
       pairs and 5 small-signal runs) in 142 s on 8 cores. CI runs only its unit tests and the fault
       threshold_mismatch_doubled. With them, ``taskset -c 0,1 bash .ci/run`` with an empty HOME on a fresh clone
       of commit 547bf9e took 97 s (766 cases). With the schematic of the track-and-hold and its track and offset
       benches (five track runs and forty offset samples in ``signoff run``), the same command on a fresh clone of
       commit fcbeafa took 141 s (786 cases), of which the spec check took 90 s. With the stress bench as well
       (five runs of about a minute each on one core), the same command on a fresh clone of commit 2395c48 took
       572 s (834 cases), of which the spec check took 451 s. With the thd and droop benches and the fault
       gate_delayed, the same command on a fresh clone of commit 1d66f40 took 705 s (864 cases), of which the spec
       check took 570 s and the faults 32 s. One run on one core at tt takes about 46 s for thd and 13 s for
       droop. With the CACE datasheet as well, the same command on a fresh clone of commit d2aa1b7 took 1193 s
       (1085 cases), of which the spec check took 512 s and ``make datasheet`` 515 s. Open.
   * - R8
     - The offset study sizes a switch that is not the one drawn.
     - medium
     - The plain switch of *A Baseband, Impulse Ultra-Wideband Transceiver Front-end for Low Power Applications*
       (section 3.4.1), gated by VDD, has V_CLK - V_IN - V_T = -0.17 V at ss and -40 C, so the width loop never
       ends. With ideal nominal capacitance and no source resistance the study picks 0.70 um at 100 fF, which
       reads 0.72 GHz in the bench (124 fF at cap high plus c_load and junctions, 1.68 kohm). A transient Monte
       Carlo contains no kT/C noise, so model and simulation differ by 2.2 times at 47 fF by construction.
     - The model uses the boosted gate drive, r_source, the corner's MIM setting, c_load and the switch
       junctions, with a width floor of 0.84 um. The plain switch is kept only for the comparison with the
       dissertation, and points with no solution are reported. The Monte Carlo is compared with the mismatch
       terms alone, and kT/C is plotted apart (*pantile-sampler architecture*, Offset study).
     - A study case at ss, -40 C and 40 fF (width at the floor, plain form reporting no solution). The chosen
       size through the bandwidth bench at ss_hot, within 5% of the study. At one capacitance the model within
       1.5 times of the Monte Carlo, where a patch that doubles the threshold mismatch must fail. The study case
       (study-model-6) and the comparison at tt and 40 fF (study-model-12, model 0.95 times the Monte Carlo) run
       in CI, and ``signoff run`` plants the fault threshold_mismatch_doubled against the latter (*Offset
       study*). The chosen size through the bandwidth bench at ss_hot reads 0.962 GHz with the study's wiring,
       4.7% below the study's 1.009 GHz (*Schematic results*). Closed.

The area, offset, droop, supply-current and THD budgets close on the numbers of the budget review. They are
estimates from stand-in circuits and not figures of the design.

Second review
-------------

Each case was run once at tt with one kit nfet_01v8 of W = 0.84 um and L = 0.15 um, the smallest switch the
plan allows. The bootstrap is an ideal stand-in that lifts the gate to the input plus 1.6 V and moves the p-well
with the input in track, so the figures show whether a case occurs and not what the design will give. Every case
held for the plan. The figures come from the decks in study/probes, run from that folder with one thread:
``ngspice -b track_residue.sp`` for S1, ``ngspice -b pwell_forward.sp`` for S2, and for S3
``ngspice -b hold_feedthrough.sp`` with the coupling that ``switch_coupling.tcl`` extracts in Magic. The rule in
the last column is the bench figure that will enforce it, as a project row of the
signoff configuration at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 22 20

   * - id
     - case
     - severity
     - probe result
     - fix
     - rule, status
   * - S1
     - No row checks that a new sample is acquired within the 2.5 ns track window. The bandwidth bench holds
       TRACK high, THD treats a constant remainder as linear memory, and offset and droop use DC inputs.
     - high
     - With 90 fF plus c_load and r_source the bandwidth reads 1.33 GHz, whatever the rise of G. When the gate
       edge is delayed to 2.0 ns into the window, +10 mV after a -400 mV sample is held as -1.48 mV, a wrong
       decision, because 11.4 mV of the old sample remains. A linear rise of G over 2.4 ns leaves 3.48 mV, over
       2.0 ns 0.23 mV, and over 1.5 ns or less under 0.01 mV.
     - The rise of G is slowed for the stress row only as far as this rule allows.
     - droop.step_error_mv, at most 1.0 mV. It compares the held value after a full-scale step at fs/2
       switching in mid-hold with the held value for the same DC input, for both signs. Met on the schematic,
       at most 0.041 mV, and the fault gate_delayed, a late gate, reads 15 to 56 mV (*Schematic results*). Open on
       the extracted netlist.
   * - S2
     - The stress row accepts a forward-biased body junction in the moving p-well. The kit's device details for
       the 1.8V NMOS FET, under Operating Voltages where SPICE models are valid, give V_BS from +0.3 V to
       -1.95 V, not 1.95 V both ways. The 1.8V PMOS FET is given -0.1 V to +1.95 V.
     - high
     - With OUTP held at 0.7 V and INP at 1.1 V, the p-well leads the output by 0.29 V with a 0.1 ns gate rise
       and by 0.39 V, for 0.61 ns, with a 1 ns rise. From power-up with the hold capacitor empty it leads by
       0.76 V and 0.93 V, and the slow gate draws 369 uA of forward body current. The npn formed by output,
       p-well and deep n-well is not in the model.
     - Not chosen. The p-well tie or the edge order must change, and the choice is made before the schematic.
     - stress.vbody_fwd_v, at most 0.3 V. It is the largest excess of any nfet body over its source or drain,
       with the first track edge of the run included. The same kit section bounds the pfets, so
       stress.vbody_fwd_p_v gives the largest excess of a pfet source or drain over its body, at most 0.1 V.
       Met on the schematic, 0.185 V and 0.083 V (*Tests of the plan's findings*), open on the extracted netlist.
   * - S3
     - The droop bench keeps the input still, so feedthrough across the open switch in hold is never read.
     - high
     - The models give the off switch with its two 0.42 um dummies 8.4e-7 fF from drain to source at 0.9 V
       common mode, which moves the held difference by less than 0.0001 mV for a -0.4 V to +0.4 V input move.
       Magic's extraction of the drawn 0.84 um device alone, without routing, adds 141 aF between source and
       drain. That moves the held difference by 2.37 mV on 45 fF and by 1.10 mV on 100 fF, in both directions.
       The 1.0 mV limit allows about 56 aF on 45 fF and 125 aF on 100 fF.
     - Not chosen. Cross-coupled off devices, one from INN to OUTP and one from INP to OUTN, cancel the coupling
       for differential moves and are one candidate.
     - droop.switched_mv, at most 1.0 mV. The droop bench switches the input to the opposite full scale between
       its two readings, in both directions, and keeps its DC cases. Met on the schematic, at most 0.33 mV, which
       the extracted netlist must confirm. Open.

S3 appears only on the extracted netlist, because the models alone carry almost no coupling between source and
drain of an off device.

Track-and-hold choices
----------------------

The schematic of the track-and-hold is drawn from the choice below, which was written here before the schematic
and worked by one fresh review at ff_cold and ss_hot (the third review, after this section). Node names are those
of the schematic: IN and INX are a half's own input and the opposite one, G is the switch gate, T and BP are the top
and bottom plates of the bootstrap capacitor, BP is also the isolated p-well, NW is the switched n-well of the
top-plate pfets, X is the gate of the pfet from T to G, and M and N are the middles of the two cascoded pull-downs.

The offset study's point was 43 fF of nominal MIM with a 0.84 um switch. The schematic keeps 43 fF (four 2.17 um
units on each side) and widens the switch to 1.26 um, with 0.63 um dummies, because the 0.84 um switch tracks to
1.31 GHz at ss_hot in a probe of this choice and the hold array's wiring, 0.425 of the MIM in the study, would
take it to about 1.0 GHz after layout.

.. list-table:: Devices of one half
   :header-rows: 1
   :widths: 10 10 12 30 38

   * - device
     - kind
     - W / L (um)
     - drain, gate, source, body
     - job
   * - MS
     - nfet
     - 1.26 / 0.15
     - IN, G, OUT, BP
     - sampling switch
   * - MDI, MDO
     - nfet
     - 0.63 / 0.15
     - IN or OUT on both sides, HOLD, BP
     - half-size dummies, gates on the complement of G
   * - MC
     - nfet
     - 1.26 / 0.15
     - INX, VSS, OUT, VSS
     - always-off copy from the opposite input
   * - MCI, MCO
     - nfet
     - 0.63 / 0.15
     - INX or OUT on both sides, VSS, VSS
     - dummies of the copy, which is the same switch cell as MS
   * - CB
     - cap_mim_m3_1
     - 5.5 x 5.5
     - top T, bottom BP
     - bootstrap capacitor, its own array with no dummy ring
   * - MPC
     - pfet
     - 0.42 / 0.5
     - T, G, VDD, NW
     - charges T from VDD in hold
   * - MW1
     - pfet
     - 0.84 / 0.15
     - NW, T, VDD, NW
     - well pair, NW to VDD when T lies below VDD
   * - MW2
     - pfet
     - 2 / 0.15
     - NW, VREF, T, NW
     - well pair, NW to T when T lies above VDD
   * - MPT
     - pfet
     - 0.42 / 0.15
     - G, X, T, NW
     - connects T to G in track
   * - MX1
     - pfet
     - 0.42 / 0.15
     - X, G, T, NW
     - holds X at T in hold
   * - MXC, MXN
     - nfet
     - 1.26 / 0.15
     - X to N (gate VDD), N to BP (gate XON), BP
     - pulls X to BP in track, cascoded
   * - MBI
     - nfet
     - 0.42 / 0.5
     - IN, G, BP, BP
     - drives BP to the input in track, weak so that BP rises no faster than OUT settles
   * - MBH
     - nfet
     - 0.42 / 0.5
     - BP, HOLD, VSS, VSS
     - starts grounding BP at the hold edge
   * - MBG
     - nfet
     - 1.68 / 0.15
     - BP, BPG, VSS, VSS
     - holds BP at ground until G has taken its charge
   * - MGC, MGT
     - nfet
     - 0.84 / 0.15
     - G to M (gate VDD), M to BP (gate HOLD), BP
     - cascoded pull-down of G to BP
   * - MGP
     - nfet
     - 0.42 / 0.15
     - VDD, TRK, M, VSS
     - precharges G from VDD through MGC at the track edge

The phases come from one chain of seven inverters shared by both halves (nfet 0.42 um, pfet 0.84 um), each
stage loaded by an nfet and a pfet MOS capacitor of 0.5 to 1 um square. The loads keep every chain edge slow
enough that no node overshoots a rail by more than a few tens of mV at ff_cold, where VDD is 1.89 V and the
stress limit leaves 60 mV. After TRACK rises the chain gives TRKB (first stage), TRK (second), HOLD (third,
inverted), XON (fourth) and BPG (seventh, inverted), and HOLD and BPG are high in hold. The same chain feeds a
reference for the well pair: a diode-connected pfet of 8 um from VDD sets VREF one pfet threshold below VDD, four
nfets of 0.42 / 8 um in series sink about 1 to 6 uA depending on the corner, and a 4 x 4 um MIM holds VREF to VDD.

The track edge runs in this order:

1. TRK rises, and MGP lifts M and, through MGC, G to about VDD less an nfet threshold, from VDD and not from
   the bootstrap capacitor.
2. HOLD falls, which turns off the G pull-down, MBH and the dummies. MBG still holds BP at ground.
3. XON rises. X falls to BP, MPT connects T to G, and G takes the rest of its charge from CB, so T falls by about
   (VDD less the precharge) C_G / (C_B + C_G).
4. BPG falls three stages later. MBG releases BP, which rises to the input through MBI, and G and T ride on it.

The hold edge runs in this order:

1. TRK falls (MGP off) and HOLD rises. MGT ties G to BP through MGC, MBH starts to pull BP down and the dummies
   turn on.
2. XON falls, which releases X, and MX1 lifts X to T once G lies a threshold below T, so MPT turns off.
3. BPG rises three stages later and MBG grounds BP firmly. T falls to the bootstrap voltage, below VDD, and MPC
   recharges it during hold.

The cascoded pull-down conducts only once BP has fallen below about VDD less a threshold, so at the top of the
input range G comes down with the bottom plate rather than before it, as the plan expects.

The well pair keeps NW at the higher of VDD and T. MW2's gate sits at VREF, so MW2 conducts when T rises above VDD
by about the reference's own overdrive and turns off as T falls back through VDD. MW1 conducts once T lies a
threshold below VDD, and in between NW is left at about VDD. A pair gated by VDD and T alone would leave NW
floating over a pfet threshold on each side of VDD, in which the T-side diffusions lead the well.

Third review
------------

One fresh review, given only the specification, the plan and the choice above (as text and as a SPICE netlist),
worked the track edge, the hold edge and power-up at ff_cold and ss_hot with short ngspice runs. Its decks, checking
scripts and results are in study/probes/review3/choice, with the reviewed netlist beside them. Power-up starts from
the operating point with VDD on and both outputs at 0 V. The n-well and p-well capacitances of T2, T3 and the
pwell decks are estimates placed on schematic nodes, not extracted values. The revised design below was run
through the same decks (study/probes/review3/revised, with the leakage, well-fix and sink-ramp decks left out
because they model devices of the choice by hand). From study/probes/review3 a set runs with
``./run_batch.sh revised/*/*.sp`` and ``./analyse.sh revised`` (likewise for choice), and every deck folder keeps
its results.txt.

.. list-table::
   :header-rows: 1
   :widths: 4 16 6 26 26 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covering run, status
   * - T1
     - The hold sequence ended 0.76 ns (ff_cold) and 1.34 ns (ss_hot) after TRACK fell, so every read 0.5 ns after
       the hold edge saw the pedestal or a switch still on.
     - high
     - Droop read 14.92 mV at ff_cold and 6.38 mV at ss_hot, switched droop 14.96 and 6.37 mV (edges decks, DC
       inputs of 1.1 and 0.7 V). Read 2 ns after the fall the same runs gave 0.007 and 0.020 mV.
     - HOLD is now the first chain stage. It grounds BP through MBH, turns the dummies on and starts the G
       pull-down at once, and TRACK itself releases X. The revised edges decks read droop 0.030 mV (ff_cold) and
       0.131 mV (ss_hot), switched droop 0.031 and 0.138 mV and step error 0.053 and 0.036 mV, 0.5 ns after TRACK
       falls.
     - droop, droop_switched and step_memory. The droop bench reads at most 0.32, 0.33 and 0.041 mV on the
       mended schematic. Open on the extracted netlist.
   * - T2
     - With a well junction on NW the well trails T by more than 0.1 V as the bottom plate rises.
     - high
     - With 3 fF on each NW, T of xpc led NW by 0.141 V at ff_cold and 0.125 V at ss_hot (nwcap decks).
     - Not fixed. The review's proposal, MW2 gated from BP so that NW follows T throughout, needs T within 0.1 V
       of VDD after every hold edge, and the charge still lost at the hold edge (T4) leaves T further below VDD,
       so it was not taken. The revised design gives 0.160 V at ff_cold and 0.138 V at ss_hot with 3 fF (nwcap
       decks of the revised set).
     - body_forward_p on the extracted netlist, which carries the real well. Open. After the stress mends the stress
       bench reads 0.061 V at ff_cold with 3 fF on each NW and 0.056 V with 10 fF.
   * - T3
     - NW is left above VDD in hold while G is at 0 V.
     - high
     - With 3 fF on NW, xpc saw 1.964 V from gate to body at ff_cold (nwcap decks).
     - Not fixed, for the reason given under T2. The revised design gives 2.054 V on MXP from gate to body at
       ff_cold with 3 fF, and 1.874 V at ss_hot.
     - stress on the extracted netlist. Open. After the stress mends MW1 holds NW at VDD whenever G is low, and the
       nwcap decks of the mended set read no gate-to-body voltage above HOLD's 1.947 V.
   * - T4
     - The bootstrap capacitor was partly emptied at the hold edge through xpt and the pull-down, and through xpc.
     - medium
     - At ss_hot the boost T-BP fell from 1.58 to 1.47 V across the hold edge (edges decks).
     - TRACK now releases X one stage before HOLD pulls G down, and MXP lifts X to VDD once PRE falls, so xpt
       stops conducting soon after G starts to fall. The loss is not gone. xpc restores T during hold.
     - thd (supply current) and the boost print of the track bench. Open.
   * - T5
     - The device voltage reached 1.939 V at ff_cold, 11 mV under the limit and over the 1.90 V schematic target.
     - medium
     - XON overshot VDD by 49 mV, and X rose to 1.941 V over BP at 0.006 V (edges decks).
     - The chain was rebuilt, and MW1 and the X pull-down changed. The revised design reaches 1.970 V at ff_cold,
       between drain and gate of MPT at the track edge, where G dips to -0.055 V while X sits at 1.915 V (edges
       decks). This is over the limit and stays open for the stress bench. ss_hot reaches 1.781 V.
     - stress. Met on the schematic after the stress mends: 1.946 V at ff_cold, now on HOLD (*Stress mends*).
       Open on the extracted netlist.
   * - T6
     - xw1 and xx1 had minimum length and leaked 24.5 nA and 12.5 nA at ff_hot across the boosted node.
     - low
     - leak_ff_hot deck.
     - MW1 now has L = 0.5 um. MX1 keeps 0.15 um, because it lifts X at the hold edge, and its 12.5 nA are
       accepted: they cost about 0.5 mV of boost per 2.5 ns track phase on 74 fF.
     - track bench at ff_hot, whose boost print spreads over 0.22 mV across the tones.
   * - T7
     - A supply ramp drove the floating nodes of the four-device reference sink to 3.1 to 11.9 V.
     - low
     - ramp100n and ramp1n decks, and the sink alone on a ramp (stack_ramp_ff_cold).
     - The sink is one nfet of 0.42 / 15 um. Power-up in the benches starts from the operating point with VDD on,
       as the stress bench will state. Ramped from 0 V the revised design still shows body leads of 0.41 to
       0.65 V while VDD is below the thresholds (ramp decks of the revised set).
     - stress, body_forward and body_forward_p, from the operating point. The stress bench starts there, with both
       outputs at 0 V. A ramp of VDD is not run.
   * - T8
     - The supply current exceeded the 15 uA stretch limit.
     - low
     - 17.48 uA at ff_cold over the thd record (thd_ff_cold).
     - The chain has fewer loads, but the one-device sink draws 6.53 uA at ff_cold against 3.07 uA for the
       stack (op decks). The revised design draws 16.53 uA at ff_cold and 11.65 uA at ss_hot (thd decks).
     - supply_current (stretch) in the thd bench, which reads 16.59 uA at ff_cold and 15.94 uA at ff_hot on the
       mended schematic. Open.
   * - T9
     - The held output common mode sits 34 to 35 mV below the input common mode.
     - low
     - edges decks, 1.1 and 0.7 V held.
     - None. No row reads it. The latch that follows must tolerate it, and the offset bench could print it.
     - none. Open.

The review also noted that ``mf`` has no effect on the kit's cap_mim_m3_1 model, which takes ``m``. The
schematic's MIM symbol writes both, so the four hold units count through ``m=4``.

Revised design
--------------

The schematic drawn after the review differs from the choice in these devices and phases. Devices not named keep
the sizes of the choice table.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - device
     - now
     - reason
   * - MDI, MDO
     - gates on HOLD
     - HOLD is the earliest hold phase (T1).
   * - MW1
     - 0.84 / 0.5 um
     - leakage across the boosted node (T6).
   * - MPT
     - 0.84 / 0.15 um
     - G follows T while BP falls quickly.
   * - MXP (new)
     - pfet 0.42 / 0.15 um from VDD to X, gate PRE, body NW
     - lifts X once BP is grounded, so that xpt stops draining T (T4).
   * - MXC, MXE, MXT
     - three nfets of 0.84 / 0.15 um from X to BP, gates VDD, XEN and TRACK
     - X is pulled down only while TRACK and XEN are both high, so TRACK releases it at the hold edge.
   * - MBH
     - 0.84 / 0.15 um, gate HOLD
     - grounds BP at the start of the hold edge (T1).
   * - MBG
     - 1.68 / 0.15 um, gate BPG
     - holds BP at ground until G has taken its charge at the track edge.
   * - MGT
     - gate HOLD
     - the G pull-down starts with the hold edge.
   * - MGPA, MGPB
     - two nfets of 0.84 / 0.15 um from VDD to M, gates TRACK and PRE
     - the precharge of G stops with TRACK and starts only after HOLD has fallen.
   * - MRS
     - one nfet of 0.42 / 15 um
     - no floating node in the reference sink (T7).

The chain now runs TRACK, HOLD (first stage, nfet 0.84 and pfet 1.68 um), PRE (second), D3, XEN (fourth), D5, D6
and BPG (seventh), and HOLD and BPG are high in hold. PRE, D3, XEN, D5 and D6 carry MOS loads of 0.5 to 1 um
square. On the revised netlist the decks of the review give, at ff_cold and ss_hot: T-G at most 1.945 and
1.757 V, G-BP at most 1.940 and 1.734 V, nfet body lead 0.100 and 0.126 V, pfet lead 0.102 V at both (xpc at the
first track edge), THD -79.2 and -87.5 dBc, and a one-pole bandwidth of 3.89 and 2.04 GHz.

Stress mends
------------

The stress bench measured the revised design at every corner (``signoff sim signoff/sampler.toml stress`` at
commit 87ee60b) and found the stress row missed at both fast corners and the pfet junction row missed at four.

.. list-table:: Revised design on the stress bench
   :header-rows: 1

   * - corner
     - largest voltage
     - nfet body lead
     - pfet junction lead
   * - tt
     - 1.876 V, MPT gate over drain
     - 0.108 V, MXE
     - 0.106 V, VDD on MPC over NW
   * - ss_cold
     - 1.920 V, MW2 source over gate
     - 0.186 V, MXE
     - 0.114 V, VDD on MPC over NW
   * - ss_hot
     - 1.781 V, MPT gate over drain
     - 0.126 V, MXE
     - 0.101 V, VDD on MPC over NW
   * - ff_cold
     - 1.971 V, MPT gate over drain
     - 0.100 V, MXE
     - 0.102 V, T on MPC over NW
   * - ff_hot
     - 1.965 V, MPT gate over drain
     - 0.095 V, MXE
     - 0.098 V, VDD on MPC over NW

Both misses had the causes that T5 and T2 describe. At every track edge HOLD fell while M floated, because the
precharge waited for PRE, and pulled M and, through MGC, G to -0.055 V. PRE's rise then lifted the floating X to
1.915 V through the overlap of MXP, so MPT saw X over G. In hold MW2 let NW follow T down until T reached VREF plus
a threshold, and MW1, gated by T, stayed off while MPC recharged T to VDD. NW therefore sat near 1.80 V at ff_cold,
and VDD on the source of MPC led it at the next track edge. The schematic was changed as follows.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 42

   * - device
     - before
     - now
     - reason
   * - MGPB
     - gate PRE
     - gate TRACK
     - M and G are precharged as soon as TRACK rises, so neither floats at the track edge.
   * - MXP
     - gate PRE
     - gate XEN
     - X is lifted only after XEN has fallen, and no rising phase couples into X while it floats.
   * - MW1
     - 0.84 / 0.5 um, gate T
     - 0.84 / 0.15 um, gate G
     - NW is held at VDD whenever G is low, in hold and at power-up.
   * - CW (new)
     - none
     - 4 x 4 um MIM from NW to BP
     - NW rides on BP at both edges as T does on CB, so MW2 carries less of the well's charge.
   * - MBH
     - 0.84 / 0.15 um
     - 0.5 / 0.15 um
     - BP falls with G at the hold edge, so G minus BP stays at 1.91 V at ff_cold.
   * - MGC
     - 0.84 / 0.15 um
     - 1.26 / 0.15 um
     - G comes down fast enough that BP, and with it the held output, has settled by the read 0.5 ns after TRACK
       falls.
   * - chain, second stage
     - pfet 0.84 um
     - pfet 0.42 um
     - PRE drives only the third stage now, because it no longer enters the halves.
   * - MRS
     - 0.42 / 15 um
     - 0.42 / 18 um
     - less sink current. 18 um is the longest that the kit's models accept at every corner, and from 19 um the ss
       models stop with "Pclm not positive".

The mended schematic meets all three rows at every corner (``signoff run signoff/sampler.toml --only spec -v`` at
commit 09b34b5). *Schematic results* gives its figures, the devices at each maximum and the variants of R6 and V5.
The 1.90 V target of the plan's margins is met at tt and ss_hot and missed at ff_cold (1.946 V), ff_hot (1.941 V)
and ss_cold (1.937 V). At the fast corners the largest voltage is now on HOLD, which the 100 ps TRACK edge kicks
above VDD through the first chain stage. At ss_cold it is T over VREF on MW2 at the hold edge.

The decks of the third review, run on the mended design (study/probes/review3/mended), give the figures that the
droop and thd benches will own. Read 0.5 ns after TRACK falls, the held difference moves by 0.33 mV at tt, 0.05 mV at
ss_cold, 0.04 mV at ss_hot, 0.05 mV at ff_cold and 0.17 mV at ff_hot by 8.5 ns, with or without the input switched
in hold, and the step error is at most 0.04 mV (edges decks). THD is -86.7 dBc at ff_cold and -111.2 dBc at ss_hot,
and the supply current 16.67 uA and 12.74 uA (thd decks), so the stretch row of T8 is still missed at ff_cold.

These attempts did not hold. Unless a line names the stress bench, the figures come from the decks of the third
review (edges and nwcap, at ff_cold) run on copies of the revised netlist, which were not kept. The decks and
results of the final choice are in study/probes/review3/mended.

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - attempt
     - result
   * - MW1 gated from G at 0.84 / 0.5 um, the precharge on TRACK
     - 2.015 V on MPT from gate to body and a pfet lead of 0.269 V. The long MW1 pumps NW as G swings.
   * - the same with MW2 gated from X
     - 1.978 V on MXP from gate to body and 0.144 V. With MXP also on XEN, 2.049 V and 0.231 V, and with MGC and MGT
       at 1.26 um on top, 2.050 V and 0.211 V.
   * - MW1 at 0.42 / 0.15 um with MW2 gated from X
     - 1.975 V and 0.246 V. X falling at the track edge drags NW down by 0.27 V.
   * - a MIM from NW to T instead of BP, MW2 on VREF
     - pfet leads of 0.095 and 0.094 V, but 2.045 V on MXP from gate to body with 3 fF on NW.
   * - MXP back on PRE
     - 1 uA less supply current, but 2.378 V on MXP from gate to body.
   * - CW at 2 x 2 um, MBH 0.42 um, MGC 0.84 um (the first complete mend)
     - stress bench: 1.947 V, and a pfet lead of 0.102 V at ff_hot. CW at 1.5, 2.5, 3 and 4 um gave 0.117, 0.088,
       0.075 and 0.063 V at ff_hot, and MW1 at 1.26 um with CW at 2 um gave 0.095 V.
   * - CW at 4 x 4 um with MBH 0.42 um
     - edges deck: the held difference moves 0.90 mV from 0.5 to 8.5 ns after the hold edge at ss_hot, because BP is
       still falling at the first read. The droop row allows 1.0 mV.
   * - MBH 0.84 um with MGC and MGT at 1.26 or 1.68 um
     - G minus BP 1.946 and 1.940 V at ff_cold, and pfet leads of 0.116 and 0.114 V.
   * - MBH 0.5 um with MGC and MGT at 1.26 um
     - stress bench: 1.955 V at ss_cold, T over VREF on MW2. The wider MGT lifts BP, and T with it, as HOLD rises.
   * - MBH 0.42 um with MGC and MGT at 1.26 um
     - stress bench: 1.956 V at ss_cold. Edges deck: 0.81 mV of droop at ss_hot.
   * - the VREF capacitor at 6 x 6 um
     - stress bench: 1.944 V at ss_cold against 1.944 V with 4 x 4 um, so T over VREF is not a dip of VREF.
   * - a 0.5 um MOS load on HOLD
     - 1.940 V at ff_cold, at a cost in supply current. Not taken.

The droop from the first read depends steeply on MBH. With MGC and MGT at 1.26 um the edges deck gives, at ss_hot,
0.81 mV with MBH at 0.42 um, 0.04 mV at 0.5 um and 0.19 mV at 0.63 um. The choice, MBH at 0.5 um with MGT at
0.84 um, gives 0.04 mV. The layout will add capacitance to BP and slow its fall, so this choice stands only once
the droop bench has run on the extracted netlist.

Tests of the plan's findings
----------------------------

R3 and V2 are covered by the track bench and its tests. The bench has no reference tone, holds TRACK high for
10 ns, applies the seven tones in one deck and prints the boost at the end of each window. In
tests/tcl/track_bench.test the deck itself runs on RC stand-ins: a pole at 0.95 GHz reads 0.947 GHz and fails the
row, a pole at 1.00 GHz reads 0.997 GHz, a pole at 0.99 GHz reads 0.987 GHz and fails the row, a pole at
1.01 GHz reads 1.007 GHz and meets it, and two RC sections read within 0.5% of the least-squares line through
the ladder's exact response, worked out in the test. tests/tcl/track_fit.test holds the fit to tables of known
poles, in both orders of the tones, and refuses missing, short and garbled tables. R8's remaining run, the
study's size through the bandwidth bench at ss_hot, is in *Schematic results*: 0.962 GHz with the study's
wiring, 4.7% below the study's 1.009 GHz.

The stress findings are covered by the stress bench, which reads every MOSFET of the netlist under test and runs
from the operating point with VDD on and both outputs at 0 V through the sine, the square wave at fs/2 switching in
mid-hold and both DC full scales with no time step longer than 5 ps. Its runs on the schematic are in *Schematic
results* under Device stress, from ``signoff run signoff/sampler.toml --only spec -v`` at commit 09b34b5 and from
study/stress_variants.sh.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - finding
     - run
     - result on the schematic
   * - R1
     - the +0.4 V DC segment at ff_hot and the -0.4 V DC segment at ss_cold, each printed apart with the device
       and terminal pair at the maximum
     - 1.941 V (HOLD on the first chain stage) and 1.935 V (T over VREF on MW2). T minus G and G minus BP stay at
       most 1.893 and 1.907 V (mended probe, ff_cold).
   * - R2
     - stress at ff_hot and ff_cold, before layout
     - 1.941 and 1.946 V. No device sees twice VDD, because the design has no doubler.
   * - R5
     - stress at ff_cold
     - 1.946 V, the largest of the five corners.
   * - R6
     - stress at ff_hot and ff_cold with and without the square wave, and with the bootstrap capacitor at plus and
       minus 15%
     - 1.941 and 1.946 V in every variant, set by HOLD. No boosted device rises above it.
   * - S2
     - body_forward over the whole stimulus, the first track edge of the run included
     - 0.185 V at ss_cold, and 0.184 V within the first period.
   * - V1
     - body_forward and body_forward_p at every corner, the first period of the run included
     - at most 0.185 V and 0.083 V, and 0.061 V for the pfets with 3 fF of well capacitance on each NW.
   * - V5
     - stress at ss_cold with +0.4 V DC from the operating point across every hold edge
     - 1.937 V, T over VREF on MW2 at the first hold edge. The thd bench at ss_cold is not built yet.

Each of these closes on the schematic only. The rows are signed off on the extracted netlist, with the layout.

S1, S3 and V3 are covered by the droop bench. It reads the step error 0.5 ns after the hold edge, before the
input flips in mid-hold, as V3 asks, so the feedthrough of the flip cannot hide a residue of the previous sample.
The fault gate_delayed plants a late gate (MXE made 0.42 / 8 um) and fails the step_memory row at every corner with
15 to 56 mV. tests/tcl/droop_bench.test runs the deck on switch-and-capacitor stand-ins with hand values for each
figure, both signs and both orders. The THD figure is held to a second program, numpy's FFT of the same samples,
within 0.5 dB on every run of ``signoff run``, and both programs read the committed synthetic records within
0.01 dB of their hand values.
