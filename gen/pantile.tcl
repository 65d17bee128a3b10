# source this file to load the generator library; it needs Magic only to draw
set pantile_gen_dir [file dirname [file normalize [info script]]]
source [file join $pantile_gen_dir common.tcl]
foreach generator {switch mimarray} {
    set path [file join $pantile_gen_dir $generator.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset generator path
