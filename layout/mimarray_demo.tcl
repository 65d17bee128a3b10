source gen/pantile.tcl

# hold capacitors of both halves, 8 units each in common centroid
set params {
    w 2.1
    l 2.1
    rows 4
    columns 4
    map {
        {OUTP OUTN OUTN OUTP}
        {OUTN OUTP OUTP OUTN}
        {OUTN OUTP OUTP OUTN}
        {OUTP OUTN OUTN OUTP}
    }
    dummies 1
    shield metal2
}

if {[catch {
    pantile::gen::mimarray mimarray_demo $params
    file mkdir build/gds
    gds write build/gds/mimarray_demo.gds
} message]} {
    puts stderr "mimarray_demo: $message"
    exit 1
}
quit -noprompt
