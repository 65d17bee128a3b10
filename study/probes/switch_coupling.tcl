set width [expr {[info exists env(SWITCH_W)] ? $env(SWITCH_W) : 0.84}]

# one drawn switch, no routing
cellname create probe_switch
load probe_switch
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 sw w $width l 0.15 nf 1 guard 1 topc 1 botc 1

# the generator places nothing in batch mode, so extract its cell directly
set device [lsearch -inline -glob [cellname list allcells] sky130_fd_pr__nfet_01v8_*]
load $device
extract do local
extract do capacitance
extract do coupling
extract all

ext2spice cthresh 0
ext2spice rthresh 0
ext2spice format ngspice
ext2spice -o probe_switch.spice
quit -noprompt
