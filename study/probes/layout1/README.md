# Probes of the first layout of the half

The first layout of `sampler_half` passes drc, lvs and pex, but on the extracted half the droop and stress benches miss most of their rows (Layout notes, Extracted half against the schematic). The extraction puts 42.7 fF on BP, 20.3 fF of it to VDD from the junction of the isolated p-well with the deep n-well, and 26.4 fF on NW, 15.5 fF of it to VSS from the n-well junction. The schematic has neither. The working explanation is that MBH and MBI cannot move BP with that load within the hold and track windows, and that NW cannot follow T. These probes test that explanation by adding the well loads to the schematic's half as linear capacitors, and then size MBH, MBI and CW against them.

The capacitors are ideal elements. That is acceptable here because nothing in this folder is signed off. Neither the schematic, nor the layout, nor any sign-off file was changed.

## Variants

Each variant is one `sampler_half`, written to `VARIANT/sampler_half.spice`, and swapped into the block netlist and the droop deck as the extracted-half benches do it (project README, Extracted half). The swap into the block netlist is required because signoff places the cell's schematic netlist ahead of the deck and ngspice keeps the first definition of a subcircuit. variants.txt lists every variant.

| variant | half | loads added | MBH W (um) | MBI W/L (um) | CW (um) |
| --- | --- | --- | --- | --- | --- |
| schematic | schematic | none | 0.5 | 0.42/0.5 | 4 x 4 |
| junctions | schematic | 20 fF BP to VDD, 15 fF NW to VSS | 0.5 | 0.42/0.5 | 4 x 4 |
| split | schematic | every extracted capacitance on BP or NW, one capacitor per pair of nets (26 capacitors, 42.66 fF on BP, 26.39 fF on NW) | 0.5 | 0.42/0.5 | 4 x 4 |
| devices | extracted | the extracted devices with every extracted capacitor removed | 0.5 | 0.42/0.5 | 4 x 4 |
| layout | extracted | as extracted | 0.5 | 0.42/0.5 | 4 x 4 |
| mbh_1u0, mbh_2u0 | schematic | as junctions | 1.0, 2.0 | 0.42/0.5 | 4 x 4 |
| mbi_0u84 | schematic | as junctions | 0.5 | 0.84/0.5 | 4 x 4 |
| cw_5u0 | schematic | as junctions | 0.5 | 0.42/0.5 | 5 x 5 |
| mbh_1u0_cw_5u0, mbh_2u0_cw_5u0 | schematic | as junctions | 1.0, 2.0 | 0.42/0.5 | 5 x 5 |
| split_mbh_1u0, split_mbh_2u0 | schematic | as split | 1.0, 2.0 | 0.42/0.5 | 4 x 4 |
| layout_mbh_2u0 | extracted | as extracted | 2.0 | 0.42/0.5 | 4 x 4 |

In the extracted capacitances, a node `NET__N` counts as NET, and the BP to NW capacitance (2.16 fF) is one capacitor that counts on both nets. The sizes of MBH and MBI change only the width, so the junction areas follow the schematic's expressions. In layout_mbh_2u0, the extracted MBH is given the same single-finger junctions (0.58 um² and 4.58 um) and no extra wiring load, which a wider drawn device would add.

## Running

From the root of a clone at commit 955f3a8:

    make netlist
    make layout
    make build/extracted/sampler_half.spice
    tclsh study/probes/layout1/probe.tcl VARIANT ...

probe.tcl writes each variant's half into its folder here (not committed, because some are copies of extraction output, and all are rewritten by the script), and the block netlist, droop deck and configuration into build/probe-layout1/VARIANT. The configuration includes the limits file, takes the variant's netlist as the schematic of `sampler`, and copies the droop and stress entries of the sign-off configuration. Every run is one `signoff sim CONFIG BENCH --corner C --schematic -j 1` with OMP_NUM_THREADS=1 and its own folder under build/probe-layout1/runs, at most `nproc` at a time (`-cores N` lowers it). The figures are read from the line that signoff prints for the run and written to `VARIANT/results.txt`. A run that exits with a status other than 0 or 1, lacks a figure, or whose cells.spice holds a `sampler_half` other than the variant's, is listed as failed, its figures are written as `missing`, and the script exits with 1. No run failed.

The droop and stress benches were run at ff_cold and ss_hot for every variant: 56 runs of `signoff sim` in three batches on 8 cores (32 runs in 452 s, 16 in 214 s, 8 in 131 s). The stress bench needs no seed, and the droop bench has no random input.

## Results

The rows are 1 mV for droop_mv, step_error_mv and switched_mv, 1.95 V for vmax_v, 0.3 V for vbody_fwd_v and 0.1 V for vbody_fwd_p_v.

### ff_cold

| variant | droop_mv | step_error_mv | switched_mv | vmax_v | vbody_fwd_v | vbody_fwd_p_v |
| --- | --- | --- | --- | --- | --- | --- |
| schematic | 0.0466 | 0.0326 | 0.0486 | 1.9461 | 0.0973 | 0.0826 |
| junctions | 0.0418 | 0.0681 | 0.0442 | 1.946 | 0.1561 | 0.0645 |
| split | 1.3348 | 0.0263 | 1.3453 | 2.0737 | 0.1965 | 0.0487 |
| devices | 0.0752 | 0.0129 | 0.078 | 1.9458 | 0.0948 | 0.0718 |
| layout | 18.365 | 0.1875 | 18.564 | 2.029 | 0.2711 | 0.139 |
| mbh_1u0 | 0.0461 | 0.0325 | 0.0477 | 1.9422 | 0.0882 | 0.0642 |
| mbh_2u0 | 0.0352 | 0.0328 | 0.0362 | 1.9383 | 0.0884 | 0.0638 |
| mbi_0u84 | 0.0182 | 0.0168 | 0.0216 | 2.0409 | 0.212 | 0.0758 |
| cw_5u0 | 0.04 | 0.0289 | 0.0421 | 1.946 | 0.1629 | 0.056 |
| mbh_1u0_cw_5u0 | 0.0462 | 0.027 | 0.0479 | 1.9422 | 0.0881 | 0.0522 |
| mbh_2u0_cw_5u0 | 0.036 | 0.0498 | 0.037 | 1.9383 | 0.0883 | 0.0535 |
| split_mbh_1u0 | 0.1062 | 0.0293 | 0.1107 | 1.9371 | 0.122 | 0.0486 |
| split_mbh_2u0 | 0.0828 | 0.0227 | 0.0853 | 1.9365 | 0.0712 | 0.0555 |
| layout_mbh_2u0 | 0.5459 | 0.0232 | 0.5715 | 2.0668 | 0.2384 | 0.1597 |

### ss_hot

| variant | droop_mv | step_error_mv | switched_mv | vmax_v | vbody_fwd_v | vbody_fwd_p_v |
| --- | --- | --- | --- | --- | --- | --- |
| schematic | 0.0415 | 0.0284 | 0.0339 | 1.7749 | 0.1238 | 0.066 |
| junctions | 5.9707 | 0.0337 | 6.1007 | 1.7746 | 0.1805 | 0.0646 |
| split | 8.9862 | 0.0365 | 9.3558 | 1.799 | 0.1704 | 0.0524 |
| devices | 0.4047 | 0.0366 | 0.3853 | 1.7746 | 0.1239 | 0.0646 |
| layout | 3.806 | 97.144 | 5.5264 | 1.8764 | 0.3223 | 0.1664 |
| mbh_1u0 | 0.072 | 0.2099 | 0.0697 | 1.7698 | 0.0991 | 0.0598 |
| mbh_2u0 | 0.1198 | 0.2421 | 0.1258 | 1.7619 | 0.0977 | 0.0535 |
| mbi_0u84 | 13.533 | 0.0448 | 13.581 | 1.9397 | 0.1769 | 0.0677 |
| cw_5u0 | 6.5907 | 0.0202 | 6.7277 | 1.7745 | 0.1838 | 0.0645 |
| mbh_1u0_cw_5u0 | 0.1482 | 0.2035 | 0.1496 | 1.7698 | 0.0995 | 0.0598 |
| mbh_2u0_cw_5u0 | 0.1088 | 0.2346 | 0.1142 | 1.7619 | 0.0982 | 0.0519 |
| split_mbh_1u0 | 1.6834 | 0.434 | 1.7675 | 1.7589 | 0.111 | 0.0507 |
| split_mbh_2u0 | 0.0384 | 0.6244 | 0.0396 | 1.7545 | 0.0727 | 0.071 |
| layout_mbh_2u0 | 0.8547 | 98.515 | 0.9318 | 1.9729 | 0.2888 | 0.1478 |

The schematic and layout variants give the figures of the Layout notes to their last digit, so the extraction here is the one that the notes describe.

### Reproduction of the extracted figures

The ratio below is the figure with the capacitors over the figure on the extracted half. For vmax_v a plain ratio is always within a factor of 2, so the ratio is taken of the rise over the schematic instead (0.083 V at ff_cold and 0.102 V at ss_hot on the extracted half). A ratio from 0.5 to 2 counts as reproduced.

| corner | figure | junctions | split |
| --- | --- | --- | --- |
| ff_cold | droop_mv | 0.002 | 0.07 |
| ff_cold | step_error_mv | 0.36 | 0.14 |
| ff_cold | switched_mv | 0.002 | 0.07 |
| ff_cold | vmax_v rise | 0.00 | 1.54, reproduced |
| ff_cold | vbody_fwd_v | 0.58, reproduced | 0.72, reproduced |
| ff_cold | vbody_fwd_p_v | 0.46 | 0.35 |
| ss_hot | droop_mv | 1.57, reproduced | 2.36 |
| ss_hot | step_error_mv | 0.0003 | 0.0004 |
| ss_hot | switched_mv | 1.10, reproduced | 1.69, reproduced |
| ss_hot | vmax_v rise | 0.00 | 0.24 |
| ss_hot | vbody_fwd_v | 0.56, reproduced | 0.53, reproduced |
| ss_hot | vbody_fwd_p_v | 0.39 | 0.31 |

## Conclusion

The well loads alone do not reproduce the extracted half. With either set of capacitors the schematic reproduces the droop and switched droop at ss_hot and the nfet body lead at both corners, which supports the part of the explanation that concerns MBH and the hold window. It does not reproduce the droop of 18 mV at ff_cold (1.3 mV at most), the step error of 97 mV at ss_hot (under 0.04 mV), or the pfet well lead, which the load on NW lowers below the schematic's figure instead of raising it. The part of the explanation that says NW cannot follow T is therefore not supported by these runs. The extracted devices without their capacitors (devices) also stay within every row, so the fast-corner droop and the ss_hot step error need the extracted devices and the extracted capacitors together, and the capacitors on nets other than BP and NW (G, X and T carry 17.0, 11.4 and 9.9 fF) remain the untested candidates.

Against the 20 fF and 15 fF loads, a wider MBH is the one change that helps. At 1.0 um or 2.0 um it brings the ss_hot droop from 6.0 mV to 0.07 and 0.12 mV, raises the step error to about 0.2 mV, and lowers every stress figure a little. A wider MBI (0.84 um) is not a remedy: it makes the ss_hot droop worse (13.5 mV) and raises vmax_v to 2.041 V at ff_cold, past its row. CW at 5 x 5 um leaves the droop where it was and lowers the pfet well lead at ff_cold from 0.065 V to 0.056 V. The best combination is MBH at 2.0 um with CW at 5 x 5 um. It meets every row at both corners, with 0.235 mV as its largest droop figure (the step error at ss_hot), 1.938 V as its largest terminal voltage (ff_cold, 8 mV lower than the schematic) and 0.054 V as its largest pfet well lead. MBH at 2.0 um is also the width that holds with the whole extracted load on BP and NW, because 1.0 um leaves 1.68 mV of droop at ss_hot there. With that load and MBH at 2.0 um the step error rises to 0.62 mV, so the margin on that row shrinks.

On the extracted half itself, MBH at 2.0 um brings the droop inside its row (0.55 mV at ff_cold, 0.85 mV at ss_hot), but the step error at ss_hot stays at 98.5 mV, vmax_v rises to 2.067 V at ff_cold and 1.973 V at ss_hot, both past 1.95 V, and the pfet well lead stays near 0.15 V. A wider MBH is therefore not a remedy for the layout as drawn, and the cause of the step error and of the stress figures has to be found before MBH, MBI or CW are sized again.

## Not run

- The ff_hot, tt and ss_cold corners, and the track, offset and thd benches, on every variant. The bandwidth and the input load of a wider MBI or MBH are not known.
- MBI and CW changes, or their combinations, on the whole extracted load (split) or on the extracted half. Only MBH at 2.0 um was run on those.
- The extracted capacitances of G, X, T and the other internal nets added to the schematic, and the extracted half with only its BP and NW capacitances removed. Either would locate the cause of the fast-corner droop and the ss_hot step error.
- The extracted half redrawn with a wider MBH or a larger CW. The layout_mbh_2u0 variant only edits the netlist.
- Any mismatch sample. Every run is at the nominal devices of its corner.
