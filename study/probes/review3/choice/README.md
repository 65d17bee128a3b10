# Review probes

Each folder holds one ngspice deck, runnable with `ngspice -b DECK` from that folder, and the results.txt that analyse.sh wrote from its output. Raw files are not kept. To regenerate the set, run `./run_batch.sh choice/*/*.sp` and then `./analyse.sh choice` from the folder above. The batch script runs three decks at a time, and every deck sets `num_threads=1`.

The corner files in ../common compose the kit's continuous models for ff_cold, ss_hot and ff_hot. The Python scripts there read ngspice binary raw files and flatten choice.sp, so that every MOSFET of every sampler instance is checked by name.

| folder | corner | what it runs |
| --- | --- | --- |
| op_ff_cold, op_ss_hot | both | operating point in hold, capacitor values, VREF, static supply current |
| edges_ff_cold, edges_ss_hot | both | 138 ns from an operating point with empty outputs, three samplers with their own sources: a full-scale square at fs/2 switching in mid-hold, and DC +fs and -fs |
| thd_ff_cold, thd_ss_hot | both | coherent 128-point record at 63/128 of fs, read 8 ns after each hold edge, and average supply current |
| longtrack_ff_cold, longtrack_ss_hot | both | one 12 ns track phase with a 10 mV differential step after 4 ns, for the one-pole bandwidth and the boost over a long track |
| leak_ff_cold, leak_ss_hot, leak_ff_hot | all three | leakage of xpc, xw1 and xx1 biased as in track (top plate, gate and well at 2.8 V, bottom plate at 1.1 V) |
| nwcap_ff_cold, nwcap_ss_hot | both | the edges stimulus with 0, 3 and 10 fF from each NW to ground |
| wellfix_w6_*, wellfix_w12_* | both | as nwcap with xw2 widened to 6 and 12 um |
| wellfix_lbi1_*, wellfix_lbi2_* | both | as nwcap with xbi lengthened to 1 and 2 um, plus a DC sampler for the step error |
| pwell15_ss_hot, pwell30_ss_hot | ss_hot | the edges stimulus with 15 and 30 fF from each BP to a deep n-well on VDD |
| ramp100n_*, ramp1n_* | both | VDD ramped from 0 V in 100 ns and in 1 ns with every node empty, then the first track edges at 150 ns |
| stack_ramp_ff_cold | ff_cold | the reference and its four-device sink alone on the 100 ns ramp, beside a single 0.42/20 device |

The nwcap, wellfix and pwell decks reach internal nodes by their flattened names (for example `xb.xp.nw`), which ngspice joins to the node inside the subcircuit. The parameter overrides in the wellfix decks (`.param ww2=...`, `.param lbi=...`) follow the include of choice.sp, because the last definition wins.
