* ideal first-order lattice, a stand-in for the lattice benches
.param lattice_f=6.56p

.subckt delay_lattice vss inp inn outp outn
rseriesp inp outp {lattice_ohm}
rseriesn inn outn {lattice_ohm}
ccrossp inp outn {lattice_f}
ccrossn inn outp {lattice_f}
.ends
