# Probes of the third review

choice/ holds the track-and-hold as reviewed, in choice/choice.sp, and the decks that the review ran on it. revised/ holds the schematic as drawn after the review, written out in the same form in revised/choice.sp (its devices and sizes equal xschem/sampler.sch), and the same decks run on it, without the leakage, well-fix and sink-ramp decks, which model devices of the choice by hand. choice/README.md describes every deck.

From this folder, `./run_batch.sh choice/*/*.sp` runs one set, three decks at a time with one ngspice thread each, and `./analyse.sh choice` reads its raw files (likewise for revised). Raw files are not kept; each deck folder keeps the results.txt that analyse.sh wrote. common/ holds the corner files, which compose the kit's continuous models under $PDK_ROOT, and the Python scripts that read the raw files. The taps file of each set names the chain stages that analyse.sh times, with their direction at the hold edge.
