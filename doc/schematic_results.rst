Schematic results
=================

The schematic of the track-and-hold (xschem/sampler.sch, with one sampler_half for each output and the shared
sampler_clock) is simulated by the project's track and offset testbenches, which ``signoff run`` drives at every
corner of the specification. ``make netlist`` writes the schematic with the junction areas and perimeters of
every device, so the figures include the diffusion capacitances but no wiring. Every figure below comes from
``signoff run signoff/sampler.toml --only spec -v`` at commit 795c29c on 8 cores, which took 32 s of wall time,
unless a row names another run.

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
     - 3.40 GHz
     - 1.0010
     - 1.670 V
   * - ss_cold
     - 3.01 GHz
     - 1.0008
     - 1.604 V
   * - ss_hot
     - 2.00 GHz
     - 1.0030
     - 1.590 V
   * - ff_cold
     - 3.88 GHz
     - 1.0002
     - 1.779 V
   * - ff_hot
     - 3.71 GHz
     - 1.0014
     - 1.720 V

The row asks for 1.0 GHz after extraction and the plan's margin for 1.2 GHz on the schematic. ss_hot is the worst
corner, at 2.00 GHz. The boost printed at the end of the seven windows spreads over less than 0.3 mV at every
corner. Over one long track phase the revised-design longtrack probe of the third review shows the boost falling
by 1.1 mV in 10 ns at ss_hot (1.5961 to 1.5950 V) and by 0.2 mV at ff_cold, so the bench reads a boost that has not
leaked away.

The offset study sized a 0.84 um switch for 43 fF and counted 0.425 of the MIM as the hold array's wiring, which
is 22.1 fF on each output at the high capacitor corner. Three more runs of the track bench at ss_hot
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

A second simulation checks the figure. The revised-design probe of the third review (study/probes/review3,
longtrack decks) drives one 12 ns track phase with a 10 mV differential step and reads a single time constant
of 74 to 78 ps at ss_hot (2.04 to 2.14 GHz) and 41 ps at ff_cold (3.89 to 3.92 GHz), against 2.00 and 3.88 GHz
from the tones.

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

Without the mismatch draw the same deck reads 3e-11 mV at tt, as the symmetry of the two halves requires
(``signoff sim signoff/sampler.toml offset --corner tt --schematic --samples 0``). The row holds at tt only. The
same 40 seeds at the other corners (``signoff sim ... offset --corner CORNER --schematic --samples 40``) give a
sigma of 0.29 mV at ss_cold, 0.31 mV at ss_hot, 0.42 mV at ff_cold and 0.54 mV at ff_hot.

Run time
--------

One run of each bench at tt on one core (``taskset -c 2 signoff sim ... --schematic``) took 19.2 s for the track
bench (seven tones, five corners in the whole run) and 2.2 s for one offset sample (forty in the whole run). The
spec check of the run above used 170 s of processor time, so on two cores it adds about 1.5 minutes to the whole
``signoff run``. The measured two-core time of the whole CI run is recorded under R7 in the design review.
