source gen/pantile.tcl

# each device at the origin and far from it, either side of 8192 um, where
# magic's um output loses its last digit, and out to the placement limit
set places {0 8191.110 8191.175 8191.295 8191.355 -8192.085 -8192.265 -17831 99000 -99000 109995 -109995}
set index 0
foreach device {nfet_01v8 pfet_01v8} {
    foreach x $places {
        set cell far[incr index]
        cellname create $cell
        load $cell
        units microns
        pantile::gen::place_box $x 0 $x 0
        if {[catch {pantile::gen::kit_device x$device $device 0.84 0.15 1} placed]} {
            puts "kit $device $x failed $placed"
            continue
        }
        set values [list [expr {[dict get $placed x] - $x}] {*}[dict get $placed columns] \
            [dict get $placed top] [dict get $placed bottom] [dict get $placed half]]
        puts "kit $device $x [lmap value $values {format %.4f $value}]"
    }
}

foreach x {110000.005 -110000.005} {
    catch {pantile::gen::place_box $x 0 $x 0} message
    puts "limit $x $message"
}
quit -noprompt
