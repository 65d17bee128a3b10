* a cell whose devices lie in another file
.subckt top A B C D
.include other_devices.spice
.ends
