Schematic results
=================

The schematic of the track-and-hold (xschem/sampler.sch, with one sampler_half for each output and the shared
sampler_clock) is simulated by the project's track, offset, thd, droop and stress testbenches, which ``signoff run`` drives
at every corner of the specification. ``make netlist`` writes the schematic with the junction areas and perimeters of
every device, so the figures include the diffusion capacitances but no wiring. Every figure below comes from
``signoff run signoff/sampler.toml --only spec -v`` at commit 09b34b5 on 8 cores, which took 188 s of wall time,
unless a row names another run. That commit carries the stress mends of the design review. The thd and droop
figures come from the same command at commit 5b0f5e3, which took 172 s on 8 cores and gave the same track, offset
and stress figures.

Tracking bandwidth
------------------

The track bench holds TRACK high for 10 ns after two normal periods and applies 10 mVpp differential tones at
0.8, 0.9, 1.0, 1.1, 1.25, 1.5 and 2 GHz in turn, one transient each in a control loop of one deck. The gain of
each tone is read from the last five periods before TRACK falls, by projecting OUTP minus OUTN onto a sine and a
cosine of the tone. bench/track_fit.tcl fits 1/gain² linearly against frequency² and reads the low-frequency gain
from the intercept and the -3 dB point from the line. The boost is G minus BP of the OUTP half at the end of each
window, and the plan bounds it at 1.95 V.

.. list-table::
   :header-rows: 1

   * - corner
     - bandwidth
     - low-frequency gain
     - boost at the end of the windows
   * - tt
     - 3.46 GHz
     - 1.0010
     - 1.704 V
   * - ss_cold
     - 3.06 GHz
     - 1.0007
     - 1.633 V
   * - ss_hot
     - 2.04 GHz
     - 1.0029
     - 1.621 V
   * - ff_cold
     - 3.92 GHz
     - 1.0002
     - 1.809 V
   * - ff_hot
     - 3.77 GHz
     - 1.0013
     - 1.759 V

The row asks for 1.0 GHz after extraction and the plan's margin for 1.2 GHz on the schematic. ss_hot is the worst
corner, at 2.04 GHz. Before the stress mends the same bench read 2.00 GHz there and a boost of 1.590 V. The boost
printed at the end of the seven windows spreads over less than 0.3 mV at every corner. Over one long track phase
the longtrack probe of the mended design (study/probes/review3/mended) shows the boost moving by less than 0.3 mV
in 10 ns at ss_hot and ff_cold, so the bench reads a boost that has not leaked away.

The offset study sized a 0.84 um switch for 43 fF and counted 0.425 of the MIM as the hold array's wiring, which
is 22.1 fF on each output at the high capacitor corner. Three more runs of the track bench at ss_hot, on the
schematic before the stress mends,
(``signoff sim signoff/sampler.toml track --corner ss_hot --schematic``) show why the schematic widens the switch
to 1.26 um and keeps 43 fF. In two of them the switch, its copy and their dummies were set back to 0.84 and
0.42 um in the written netlist, and in two the deck carried 22.1 fF from each output to ground.

.. list-table::
   :header-rows: 1

   * - switch
     - schematic
     - with 22.1 fF of wiring on each output
   * - 0.84 um
     - 1.315 GHz
     - 0.962 GHz
   * - 1.26 um
     - 2.001 GHz
     - 1.471 GHz

The 0.84 um switch with the wiring reads 4.7% below the 1.009 GHz of the study's small-signal run at the same
point, within the 5% that finding R8 asks for.

A second simulation checks the figure. The longtrack probe of the mended design (study/probes/review3/mended)
drives one 12 ns track phase with a 10 mV differential step and reads a single time constant of 72.9 ps at
ss_hot (2.18 GHz) and 40.2 ps at ff_cold (3.96 GHz), against 2.04 and 3.92 GHz from the tones.

Offset
------

The offset bench holds both inputs at vcm through r_source and reads OUTP minus OUTN t_read after the third hold
edge. signoff runs it at tt with the kit's mismatch draw on and seeds 1 to 40.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - margin target
   * - offset, sigma of 40 samples at tt
     - 0.42 mV
     - 3.0 mV
     - 2.0 mV

The sigma is 0.417 mV, against 0.42 mV before the stress mends. The runs below were made before the mends and
were not repeated. Without the mismatch draw the same deck read 3e-11 mV at tt, as the symmetry of the two halves
requires (``signoff sim signoff/sampler.toml offset --corner tt --schematic --samples 0``). The row holds at tt
only. The same 40 seeds at the other corners (``signoff sim ... offset --corner CORNER --schematic --samples 40``)
gave a sigma of 0.29 mV at ss_cold, 0.31 mV at ss_hot, 0.42 mV at ff_cold and 0.54 mV at ff_hot.

Harmonic distortion and supply current
--------------------------------------

The thd bench reads 128 held samples of a sine at 63/128 of fs, 0.8 Vpp differential, t_read after each hold edge
and after two warm-up periods, and bench/thd.tcl folds harmonics 2 to 9 into the first Nyquist zone with no window.
The same run averages the current from VDD over the 128 periods, which the stretch row of the specification limits
to 15 uA.

.. list-table::
   :header-rows: 1

   * - corner
     - THD (limit -55 dBc)
     - supply current (stretch limit 15 uA)
   * - tt
     - -85.1 dBc
     - 13.96 uA
   * - ss_cold
     - -84.2 dBc
     - 12.45 uA
   * - ss_hot
     - -86.7 dBc
     - 12.69 uA
   * - ff_cold
     - -80.5 dBc
     - 16.59 uA
   * - ff_hot
     - -85.2 dBc
     - 15.94 uA

The even harmonics lie near -127 dBc, the resolution of the seven digits with which the samples are written,
because the two halves are identical without mismatch. The odd ones lie near the numerical floor of the run. The
time step is held to 50 ps. With an earlier form of the read clock (1 ps edges) a step of 20 ps read -77.3 dBc at
ff_cold and 50 ps read -90.0 dBc. The mended probe of the design review, with 5 ps steps, reads -86.7 dBc at
ff_cold and -111.2 dBc at ss_hot. The figure therefore spreads over about 13 dB at this level, which lies 25 dB
below the row. numpy's FFT of the same five records
(``python3 bench/thd_numpy.py --check build/signoff/sampler/spec/thd``) agrees with the Tcl figure within
0.001 dB at every corner.

The supply current misses the stretch row at ff_cold and ff_hot. The thd probe of the mended design reads
16.67 uA at ff_cold, against 16.59 uA from the bench. About 6.5 uA of it is the reference sink of VREF (finding
T8 of the design review).

Droop, step memory and switched droop
-------------------------------------

The droop bench holds +0.4 V DC for three periods, -0.4 V DC for three, and then the full-scale square wave at
fs/2 switching in mid-hold, and reads OUTP minus OUTN 0.5 ns and 8.5 ns after each hold edge.

.. list-table::
   :header-rows: 1

   * - corner
     - droop (limit 1.0 mV)
     - step memory (limit 1.0 mV)
     - switched droop (limit 1.0 mV)
   * - tt
     - 0.319 mV
     - 0.035 mV
     - 0.332 mV
   * - ss_cold
     - 0.014 mV
     - 0.020 mV
     - 0.007 mV
   * - ss_hot
     - 0.042 mV
     - 0.028 mV
     - 0.034 mV
   * - ff_cold
     - 0.047 mV
     - 0.033 mV
     - 0.049 mV
   * - ff_hot
     - 0.174 mV
     - 0.041 mV
     - 0.181 mV

The DC droops at +0.4 V and -0.4 V are equal and opposite at every corner, and the switched droop differs from
the DC droop by less than 0.02 mV, because the always-off copy cancels the schematic's small coupling. Most of the
droop is the end of the hold edge, not leakage. The edges probe of the mended design shows the held value moving
by 0.015 mV at tt between 2 ns and 10 ns, against 0.32 mV between 0.5 ns and 8.5 ns. The same probe reads droop,
step error and switched droop of 0.317, 0.035 and 0.330 mV at tt, against 0.319, 0.035 and 0.332 mV from the
bench.

The fault gate_delayed makes MXE, the enable of the X pull-down, 0.42 / 8 um in each half, so the boost reaches
the switch gate late in the track window. The step error then reads 15 to 56 mV at the five corners (``signoff run
signoff/sampler.toml --only faults -v`` at commit d25f203), while droop and switched droop stay below 0.04 mV in a
run of the same patch at tt and ss_hot (``signoff sim`` of the droop bench on the patched netlist).

Device stress
-------------

The stress bench (bench/stress.tcl) runs one transient from the operating point with VDD on and both outputs at
0 V through eight periods each of the near-Nyquist sine, the 0.8 V differential square wave at fs/2 switching in
mid-hold, +0.4 V DC and -0.4 V DC, with no time step longer than 5 ps. It measures every pair of terminals of all
70 MOSFETs of the schematic. The three rows hold at every corner.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - corner
     - largest voltage (limit 1.95 V)
     - nfet body lead (limit 0.3 V)
     - pfet junction lead (limit 0.1 V)
   * - tt
     - 1.861 V, HOLD over VSS on the first chain stage
     - 0.106 V, MXE body over source
     - 0.076 V, G over NW on MPT
   * - ss_cold
     - 1.937 V, T over VREF on MW2 at the first hold edge
     - 0.185 V, MXE body over source
     - 0.080 V, HOLD over VDD on the first chain stage
   * - ss_hot
     - 1.775 V, HOLD over VSS on the first chain stage
     - 0.124 V, MXE body over source
     - 0.066 V, G over NW on MPT
   * - ff_cold
     - 1.946 V, HOLD over VSS on the first chain stage
     - 0.097 V, MXE body over source
     - 0.083 V, G over NW on MPT
   * - ff_hot
     - 1.941 V, HOLD over VSS on the first chain stage
     - 0.091 V, MXE body over source
     - 0.072 V, G over NW on MPT

At the fast corners the largest voltage is HOLD, which the 100 ps rise of TRACK kicks above VDD through the first
chain stage, and every device on HOLD shares it (the chain's first and second stages, MBH, the dummies MDO against
the held output). The boosted nodes stay below it. The mended probe of the design review reads T minus G at most
1.893 V and G minus BP at most 1.907 V at ff_cold. The largest nfet body lead is the isolated p-well over the middle
of the X pull-down at the hold edge, and the pfet lead is G over the switched well as G comes down.

Findings R1 and V5 of the plan's review ask for given inputs, which are segments of the same run. The bench
prints each segment's worst apart. At ff_hot the +0.4 V DC segment reaches 1.941 V (HOLD) and at ss_cold the
-0.4 V DC segment reaches 1.935 V (T over VREF on MW2 of the INN half). The first period of the run, with both
hold capacitors empty and the sine at its positive peak, reaches 1.945 V at ff_cold and 1.937 V at ss_cold, and
body leads of 0.097 V and 0.184 V there.

study/stress_variants.sh ran the variants of R6 and V5 on the same schematic, each as its own ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - largest voltage
     - nfet body lead
     - pfet junction lead
   * - without the square wave
     - ff_hot
     - 1.941 V
     - 0.091 V
     - 0.072 V
   * - without the square wave
     - ff_cold
     - 1.946 V
     - 0.097 V
     - 0.083 V
   * - bootstrap capacitor +15%
     - ff_hot
     - 1.941 V
     - 0.091 V
     - 0.071 V
   * - bootstrap capacitor +15%
     - ff_cold
     - 1.946 V
     - 0.097 V
     - 0.082 V
   * - bootstrap capacitor -15%
     - ff_hot
     - 1.941 V
     - 0.091 V
     - 0.072 V
   * - bootstrap capacitor -15%
     - ff_cold
     - 1.946 V
     - 0.097 V
     - 0.083 V
   * - +0.4 V DC alone, from the operating point
     - ss_cold
     - 1.937 V
     - 0.185 V
     - 0.080 V

None of the variants moves the largest voltage, because HOLD sets it, and no boosted device rises above HOLD's
1.946 V with the bootstrap capacitor 15% larger.

The layout adds the junction of the switched n-well to NW. With a capacitor from each NW to VSS added to the
written netlist, the same bench reads a pfet junction lead of 0.061 V at ff_cold and 0.051 V at ff_hot with
3 fF, and 0.056 V, 0.051 V and 0.080 V at ff_cold, ff_hot and ss_cold with 10 fF. The largest voltage does not
rise.

A second simulation checks the bench. The mended probe set of the design review (study/probes/review3/mended)
simulates a netlist written by hand to equal the schematic, with its own edges deck, and reads its raw file with
a separate Python script. At ff_cold it gives 1.947 V, 0.098 V and 0.083 V against 1.946 V, 0.097 V and 0.083 V
from the bench, on the same devices. tests/tcl/stress.test compares one figure of each kind with a hand value on
small circuits.

Run time
--------

One run of each bench at tt on one core (``taskset -c 2 signoff sim ... --schematic``, before the stress mends)
took 19.2 s for the track bench (seven tones, five corners in the whole run) and 2.2 s for one offset sample
(forty in the whole run). One stress run took 59 s at ff_cold (``signoff sim signoff/sampler.toml stress --corner
ff_cold`` at commit 87ee60b, with other runs on the machine), because its one transient of 534 ns holds about
107,000 steps of at most 5 ps. On two cores the spec check of the whole CI run took 451 s of its 572 s at commit
2395c48, as recorded under R7 in the design review.
