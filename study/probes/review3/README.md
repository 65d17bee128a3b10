# Probes of the third review

choice/ holds the track-and-hold as reviewed, in choice.sp, and the decks that the review ran on it. revised/ holds the schematic as drawn after the review, written out by hand in the same form (revised/choice.sp, whose devices and sizes equal xschem/sampler.sch), and the same decks run on it, without the leakage, well-fix and sink-ramp decks, which model devices of the choice by hand.

Each probes/ folder runs with `./run_batch.sh */*.sp` and then `./analyse.sh`, from inside it. Every deck sets one ngspice thread, and the batch runs six at a time in revised/ and three in choice/. Raw files are not kept; each deck folder keeps the results.txt that analyse.sh wrote. The corner files in probes/common compose the kit's continuous models under $PDK_ROOT. probes/README.md describes the decks.
