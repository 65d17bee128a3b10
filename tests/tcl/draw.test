package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root gen pantile.tcl]

# Magic's drawing commands, recorded instead of run; they are defined in the
# generator namespace, so Magic's own commands are never replaced
foreach command {box paint label port} {
    proc pantile::gen::$command {args} "lappend ::draw_calls \[list $command {*}\$args\]"
}

proc painted {plan {order {}}} {
    set ::draw_calls {}
    pantile::gen::paint_plan $plan $order
    lmap call $::draw_calls {
        if {[lindex $call 0] ne "paint"} continue
        lindex $call 1
    }
}

set small_plan {
    shapes {{metal2 0 0 1 1} {metal1 0 0 1 1} {via1 0.1 0.1 0.36 0.36} {metal1 2 0 3 1}}
    pins {A {metal1 2 0 3 1}}
    uses {A signal}
}

test draw-snap-1 {just under half a grid step rounds down} -body {
    pantile::gen::snap 0.0024
} -result 0.000

test draw-snap-2 {just over half a grid step rounds up} -body {
    pantile::gen::snap 0.0026
} -result 0.005

test draw-snap-3 {either side of the half step at 1.0125 um} -body {
    list [pantile::gen::snap 1.0124] [pantile::gen::snap 1.0126]
} -result {1.010 1.015}

test draw-snap-4 {negative values round to the nearest step} -body {
    list [pantile::gen::snap -1.2374] [pantile::gen::snap -1.2376] [pantile::gen::snap -0.0026]
} -result {-1.235 -1.240 -0.005}

test draw-snap-5 {a small negative value gives zero without a sign} -body {
    pantile::gen::snap -0.0024
} -result 0.000

test draw-snap-6 {a value on the grid keeps its value} -body {
    list [pantile::gen::snap 2] [pantile::gen::snap 0.84]
} -result {2.000 0.840}

test draw-snap-7 {a garbled value fails} -body {
    pantile::gen::snap 0.8q
} -returnCodes error -result {snap: '0.8q' is not a coordinate in um}

test draw-snap-8 {NaN fails} -body {
    pantile::gen::snap NaN
} -returnCodes error -result {snap: 'NaN' is not a coordinate in um}

test draw-snap-9 {an infinite value fails} -body {
    pantile::gen::snap -Inf
} -returnCodes error -result {snap: '-Inf' is not a coordinate in um}

test draw-snap-10 {the largest coordinate passes and one just past it fails} -body {
    list [pantile::gen::snap 1e6] [catch {pantile::gen::snap 1000000.005} message] $message
} -result {1000000.000 1 {snap: '1000000.005' is not a coordinate in um}}

test draw-rect-1 {a rectangle snaps each corner} -body {
    pantile::gen::rect 0.0024 -0.0026 1.0126 2
} -result {0.000 -0.005 1.015 2.000}

test draw-shape-1 {a shape keeps its layer and snaps each corner} -body {
    pantile::gen::shape metal1 0.0024 -0.0026 1.0126 2
} -result {metal1 0.000 -0.005 1.015 2.000}

test draw-shape-2 {a shape with a garbled corner fails} -body {
    pantile::gen::shape metal1 0 0 wide 1
} -returnCodes error -result {snap: 'wide' is not a coordinate in um}

test draw-paint-1 {without an order the shapes are painted as listed} -body {
    painted $small_plan
} -result {metal2 metal1 via1 metal1}

test draw-paint-2 {with an order the shapes are painted layer by layer} -body {
    painted $small_plan {metal1 via1 metal2}
} -result {metal1 metal1 via1 metal2}

test draw-paint-3 {pins are labelled and made ports after the paint} -body {
    painted $small_plan
    lrange $::draw_calls end-4 end
} -result {{box values 2.000um 0.000um 3.000um 1.000um} {label A center metal1} {port make 1} {port class inout} {port use signal}}

test draw-paint-4 {a layer missing from the order stops before any paint} -body {
    set ::draw_calls {}
    list [catch {pantile::gen::paint_plan $small_plan {metal1 metal2}} message] $message $::draw_calls
} -result {1 {paint_plan: layer via1 is not in the paint order (metal1, metal2)} {}}

foreach command {box paint label port} {
    rename pantile::gen::$command {}
}
rename painted {}
cleanupTests
