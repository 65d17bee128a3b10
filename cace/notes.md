## Notes

CACE runs the same decks as `signoff run`. cace/prepare.py copies each testbench of xschem/ into a CACE template, adds the corner header and the sampler netlist that CACE writes from xschem/sampler.sch, and writes the corner headers from signoff/sampler.limits.toml with the same model cards, temperature and parameters as the header that signoff writes. The post scripts bench/track_fit.tcl and bench/thd.tcl and the stress bench bench/stress.tcl are run unchanged on each run folder. The figures therefore agree with doc/schematic_results.rst to every digit printed there, and a second run with the same seeds gives the same figures. The droop rows are given here to 0.1 uV, so step memory at ss_cold reads 0.0195 mV where the document rounds it to 0.020 mV.

Offset is a row at tt only. The other corners are left empty.

The supply current is a stretch row. It is held at 15 uA in CACE with `fail: false`, so CACE's own summary (sampler_schematic.md) shows it as passed although ff_cold and ff_hot lie above the limit. The table above gives it as missed.

Area has no figure, because the track-and-hold is not laid out yet. CACE lists the row as skipped, and it stays on the pending list as sampler:spec:area.

xschem reports the pin directions of the sampler_half and sampler_clock symbols, which differ from their schematics, as errors when CACE writes the netlist of the sampler, and exits with status 10. CACE copies these lines into the error.log of its run and goes on with the netlist, which is the same as build/netlist/sampler.spice.
