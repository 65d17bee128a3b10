# source this file to load the generator library; it needs Magic only to draw
set pantile_gen_dir [file dirname [file normalize [info script]]]
foreach pantile_gen_file {common draw switch mimarray guardring resstring pnparray ccpair} {
    set pantile_gen_path [file join $pantile_gen_dir $pantile_gen_file.tcl]
    if {![file exists $pantile_gen_path]} {
        error "pantile: $pantile_gen_path is missing, so the generator library cannot load"
    }
    source $pantile_gen_path
}
unset pantile_gen_file pantile_gen_path
