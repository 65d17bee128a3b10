# Probes of the third review

choice/ holds the track-and-hold as reviewed, in choice/choice.sp, and the decks that the review ran on it. revised/ holds the schematic as drawn after the review, written out in the same form in revised/choice.sp, and the same decks run on it, without the leakage, well-fix and sink-ramp decks, which model devices of the choice by hand. mended/ holds the schematic after the stress mends of the design review, whose devices and sizes equal xschem/sampler.sch, with the edges decks at all five corners, the nwcap decks at three, the thd and longtrack decks at two, and idd at ff_cold, a near-Nyquist sine whose last 20 periods give the supply current. choice/README.md describes every other deck.

From this folder, `./run_batch.sh choice/*/*.sp` runs one set, three decks at a time with one ngspice thread each, and `./analyse.sh choice` reads its raw files (likewise for revised and mended). Raw files are not kept; each deck folder keeps the results.txt that analyse.sh wrote. common/ holds the corner files, which compose the kit's continuous models under $PDK_ROOT, and the Python scripts that read the raw files. The taps file of each set names the chain stages that analyse.sh times, with their direction at the hold edge.
