source gen/pantile.tcl
source sets.tcl

# the check alone, then the whole generator into a cell of its own
foreach {generator name params expected} $params_sets {
    set cell ${generator}_$name
    set checked [catch {pantile::gen::${generator}_params $params} check_message]
    if {!$checked} {
        set check_message ""
    }
    set failed [catch {pantile::gen::$generator $cell $params} message]
    if {!$failed} {
        set message ""
    }
    set drawn [expr {$cell in [cellname list allcells]}]
    puts "agreement $generator $name checked=$checked failed=$failed drawn=$drawn"
    puts "check $generator $name $check_message"
    puts "draw $generator $name $message"
}
puts "sets [expr {[llength $params_sets] / 4}]"
quit -noprompt
