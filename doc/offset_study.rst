Offset study
============

The sampler's hold capacitance and switch width are chosen by the hand offset model of a sampling switch from
*A Baseband, Impulse Ultra-Wideband Transceiver Front-end for Low Power Applications*, section 3.4.1
(equations 3.9 to 3.15), run on kit values that ngspice measures from the sky130A models, and checked against an
ngspice Monte Carlo of the same driven switch. The study chooses a hold capacitance of 43 fF (nominal MIM) with
the 0.84 um floor switch. The choice is set by ss_hot, where that switch still holds 1 GHz with the hold array's
wiring on the output.

Every figure below comes from one run of ``make study`` (``tclsh study/sweep.tcl -work build/study``, then
``python3 study/plot.py build/study doc/offset_study.png``) at commit ebbe0e6 on 8 cores, which took 142 s of wall
time. The run writes its tables to build/study (kit.csv, model.csv, montecarlo.csv, knees.csv, bandwidth.csv and
summary.txt). CI does not run it. CI runs the study's unit tests, whose fixtures in tests/cases/study are logs of
this run.

Model
-----

Each half holds one nfet_01v8 switch (L = 0.15 um), two half-size dummies on its output, an always-off copy of
the switch from the opposite input, a hold capacitor and c_load. For a differential pair of halves the model
gives the sigma of each term below and their root sum (equation 3.15). The Monte Carlo has no noise, so it is
compared with the mismatch terms alone, and kT/C is kept apart.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - equation
     - term
     - sigma of the pair
   * - 3.9
     - kT/C
     - sqrt(2kT/C), with C the whole output node
   * - 3.10
     - overlap coupling, hold capacitor mismatch
     - C_ov C / (C + C_ov)^2 V_CLK (dC/C)
   * - 3.11
     - channel charge, hold capacitor mismatch
     - W L C_ox / C (V_CLK - V_IN - V_T) (dC/C)
   * - 3.12
     - channel charge, gate area mismatch
     - W L C_ox / C (V_CLK - V_IN - V_T) A_WL / sqrt(W L)
   * - 3.13
     - channel charge, threshold mismatch
     - W L C_ox / C A_VT / sqrt(W L)
   * - 3.14
     - overlap coupling, overlap mismatch
     - C_ov C / (C + C_ov)^2 V_CLK A_ov / sqrt(W L)

Equation 3.13 as printed has no voltage factor. The code reads it as the threshold error times the sensitivity
of the channel charge to it, W L C_ox / C. The whole channel charge is put on the hold node, as in the document.
The relative mismatch dC/C of the hold capacitors is A_C / sqrt(C_hold) scaled by the share of C_hold in the
node, because only the MIM plates mismatch.

Two switch forms are evaluated. The track-and-hold's own switch has a boosted gate at V_IN + 0.85 VDD, its
threshold at zero body bias (the p-well follows the input in track), r_source in series and a width floor of
0.84 um, so that each dummy keeps the kit's 0.42 um minimum. Its node is the hold capacitance at the corner's
MIM setting, c_load, the junctions of the switch drain, of both dummy terminals and of the copy's drain, and the
overlaps of the dummies and the copy to their grounded gates. The document's plain switch has its gate at VDD,
its body on ground, no dummies and a floor of 0.42 um. It is kept only for the comparison with the document.

At every capacitance the width starts at the floor and grows by 0.01 um until 1 / (2 pi (R_on + r_source) C)
reaches 1 GHz. A point is reported without a solution, with its reason, when the widest measured device
(107.52 um) still falls short or when the switch has no overdrive at the width found.

Kit values
----------

study/kit.tcl composes each corner from the kit's continuous models (the fet, resistor and capacitor parameters
of the corner, then the model files) and measures every value by ngspice, 13 runs a corner. The nominal run
gives, at nine widths from 0.42 to 107.52 um, the on-resistance from a 1 mV drain step and the BSIM threshold for
both forms, the drain junction at zero bias from the current into the body, and the off-state gate-drain
overlap. It also gives the oxide capacitance from the gate capacitance at L = 0.30 and 0.15 um (W = 10 um), and
the MIM area capacitance and plate growth from square plates of 4 and 16 um. Mismatch runs switch the kit's
mismatch draw on, each with its own seed (101 to 112). Nine runs hold 200 pairs each at one width for the
threshold, and one run each holds 200 pairs for the gate capacitance, 200 pairs for the overlap and 400 MIM
pairs. A run holds at most 400 devices, because ngspice keeps a model copy for every device with its own draw and
its run time grows faster than the device count. Every coefficient is a Pelgrom coefficient of a pair.

.. list-table:: Kit values at W = 0.84 um (study/kit.tcl, run of ``make study`` at ebbe0e6)
   :header-rows: 1

   * - value
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - on-resistance, boosted gate (ohm)
     - 1211
     - 1222
     - 1963
     - 792
     - 1267
   * - on-resistance, VDD gate (ohm)
     - 16073
     - 547813
     - 51171
     - 4502
     - 4627
   * - threshold, zero body bias (V)
     - 0.766
     - 0.840
     - 0.713
     - 0.792
     - 0.675
   * - threshold, source at vcm, body on ground (V)
     - 0.894
     - 0.973
     - 0.859
     - 0.901
     - 0.798
   * - drain junction at zero bias (fF)
     - 0.579
     - 0.645
     - 0.696
     - 0.470
     - 0.508
   * - gate-drain overlap, off (fF)
     - 0.207
     - 0.200
     - 0.200
     - 0.215
     - 0.215
   * - A_VT (mV um)
     - 11.80
     - 11.80
     - 11.80
     - 11.80
     - 11.80
   * - C_ox (fF/um2)
     - 7.75
     - 7.77
     - 7.65
     - 7.83
     - 7.73
   * - MIM area capacitance (fF/um2), plate growth (um)
     - 2.00, 0.150
     - 2.23, 0.245
     - 2.23, 0.245
     - 2.23, 0.245
     - 1.78, 0.055
   * - A_WL (um)
     - 3.6e-4
     - 3.8e-4
     - 5.5e-4
     - 2.6e-4
     - 3.9e-4
   * - A_ov (um)
     - 1.5e-7
     - 7e-10
     - 3.3e-6
     - 8e-9
     - 1.1e-5
   * - A_C (sqrt(fF))
     - 0.0096
     - 0.0101
     - 0.0101
     - 0.0101
     - 0.0091

The kit's threshold mismatch depends on the width as well as on the area, because the nfet_01v8 subcircuit
scales its mismatch draw by a geometry factor. A_VT is 20.0 mV um at 0.42 um, 11.8 at 0.84 um, 7.3 at 3.36 um
and 5.7 at 107.52 um, so the model interpolates it in log width like every other per-width value. The same seeds
give the same draws at every corner, so A_VT repeats to four digits. The subcircuit draws no oxide or overlap
mismatch (its oxide line is a comment), so A_WL and A_ov measure near zero and the threshold term dominates
everywhere.

The hand checks of the unit tests compare these values at tt and 0.84 um with the model cards: C_ox is 0.93 of
epsilon_ox / toxe (the inversion and poly-depletion layers lower it), the overlap and the junction agree within
1%, A_VT and A_C within 4%, and the MIM values exactly. A second ngspice run of a lone device gives the same
on-resistance within 0.1% and a maximum-gm threshold 3.5% lower than the BSIM threshold.

Results
-------

.. figure:: offset_study.png

   Predicted and simulated sigma of the differential offset against the nominal hold capacitance, at the three
   corners of the Monte Carlo and, model only, at ss_hot and ff_cold, with the switch width at 1 GHz. Generated
   by study/plot.py from the tables of ``make study``.

The track-and-hold's switch stays at its 0.84 um floor up to 80 fF at ss_cold, 100 fF at tt and 125 fF at
ff_hot (and 50 fF at ss_hot, the slowest corner), and then grows with the capacitance, to 17.8 um at 1 pF and
tt. At ss_hot no width up to 107.52 um reaches 1 GHz at 1 pF. Below about 5 fF c_load dominates the node and the
sigma hardly falls. Between there and the floor limit it falls as 1/C, because the channel charge is fixed.
Above, it falls more slowly as the switch widens, and it flattens near 500 fF, where A_VT no longer falls with
the width and the junctions of the wide switch load the node.

The knee is taken from a fit of three straight lines, joined at two breaks, to log sigma against log
capacitance. It is the upper break, where the fall slows. The lower break is where c_load stops dominating.

.. list-table:: Knees of the mismatch sigma (knees.csv)
   :header-rows: 1

   * - corner
     - model
     - Monte Carlo
     - floor switch holds 1 GHz up to
   * - ss_cold
     - 440 fF
     - 395 fF
     - 80 fF
   * - tt
     - 447 fF
     - 424 fF
     - 100 fF
   * - ff_hot
     - 462 fF
     - 480 fF
     - 125 fF

The document puts its knee near 40 fF in its 0.13 um process, at the capacitance where its switch leaves the
minimum size. The comparable point here is where the floor switch stops holding 1 GHz, 100 fF at tt. It lies
higher because the boosted switch has 0.77 V of overdrive where the document's switch has little, and the fitted
knee lies higher again because the kit's threshold mismatch keeps falling as the switch widens. The figure is
compared, not gated. The document's own switch, gated by VDD, has no solution at 40 fF at ss_cold (0.93 GHz at
107.52 um, with an overdrive of -0.11 V at the input common mode) and needs 2.84 um at tt, 8.22 um at ss_hot,
1.18 um at ff_cold and 0.97 um at ff_hot.

The Monte Carlo runs the same half as the model at each of ten capacitances from 1 fF to 1 pF at ss_cold, tt and
ff_hot, with the width that the model chose there. One run holds 40 pairs of halves at the input common mode,
each device with its own mismatch draw, and reads OUTP minus OUTN t_read after the hold edge. The gate and p-well
follow the input in track through ideal sources and fall with the 100 ps hold edge, and the dummy gates take the
complement. The seed of a run is 1000 plus 100 per corner (ss_cold 0, tt 1, ff_hot 2) plus the point's index.
The model's mismatch terms lie within 0.69 and 1.58 times the simulated sigma at all 30 points, and at 0.95 times
at tt and 40 fF (0.677 mV against 0.714 mV). A unit test holds that point within 1.5 times, and the fault
threshold_mismatch_doubled, which doubles A_VT, must fail it.

Choice
------

The switch cost grows with its width, through the bootstrap capacitor that must drive its gate. Below the
capacitance at which the floor switch stops holding 1 GHz, a larger hold capacitor lowers the offset and the
kT/C noise at no cost in the switch. The study therefore chooses the largest whole-fF hold capacitance at which
the 0.84 um switch holds 1 GHz at every corner of the specification. It counts the hold array's wiring, 0.425 of
the MIM capacitance, which is what ``make mimcap`` measured on the extracted mimarray_demo (25.4 fF of wiring on
each 81.0 fF output, of which 9.05 fF lies between the outputs and counts twice for a differential signal).

.. list-table:: Chosen point (summary.txt)
   :header-rows: 1

   * - hold capacitance
     - switch width
     - set by
     - without wiring
   * - 43 fF nominal MIM
     - 0.84 um
     - ss_hot
     - 59 fF, set by ss_hot

At 43 fF the model gives a mismatch sigma of 0.64 mV at tt and 0.73 mV at ff_hot, and 0.75 mV and 0.88 mV with
kT/C. The Monte Carlo at the choice gives 0.46 mV at ss_cold (seed 1050), 0.61 mV at tt (seed 1150) and 1.02 mV
at ff_hot (seed 1250). The offset row allows a sigma of 3.0 mV.

A small-signal run of one half at the choice, with the wiring as a capacitor on the output, checks the sizing
at every corner (bandwidth.csv). Model and run agree within 0.3%.

.. list-table:: Tracking bandwidth at 43 fF and 0.84 um, wiring included
   :header-rows: 1

   * - corner
     - model
     - ngspice ac
   * - tt
     - 1.753 GHz
     - 1.757 GHz
   * - ss_cold
     - 1.575 GHz
     - 1.579 GHz
   * - ss_hot
     - 1.007 GHz
     - 1.009 GHz
   * - ff_cold
     - 2.355 GHz
     - 2.351 GHz
   * - ff_hot
     - 1.856 GHz
     - 1.858 GHz

The choice has no bandwidth margin at ss_hot beyond the model. The model's boost is an ideal 0.85 VDD above the
input, so a real bootstrap that loses more to charge sharing, or routing at the switch beyond the array's, moves
the point along the width curve of the figure. The bandwidth bench of the track-and-hold decides (finding R8 of
the design review).

What the study leaves out
-------------------------

- The dummies' own charge and their mismatch. In hold their gates are at VDD with the p-well at ground and the
  output at vcm, so they sit near their threshold. The Monte Carlo drives them and the model does not.
- The fall of the p-well at the hold edge, which couples through the junctions. The Monte Carlo has it and the
  model does not.
- Junctions are counted at zero bias, also for the copy, whose body is on ground.
- The wiring ratio comes from the 4 x 4 demo array of 2.1 um units and is applied at every capacitance.
- The model and the Monte Carlo share the kit values' definitions of the half, so the Monte Carlo checks the
  equations and not the choice of circuit.
