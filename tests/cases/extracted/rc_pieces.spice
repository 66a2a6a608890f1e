* rc_pieces, written for the layout tests in the form Magic's rc extraction takes: a net's other pieces are NET__*
.subckt rc_pieces ap an bp vss ph1
X0 bp ph1__t2 ap__t1 vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
R0 ap ap__t1 12.5
R1 ph1 ph1__t2 3.1
Cw0 ap vss 1.0e-16
Cw1 ap__t1 vss 0.5e-16
Cw2 an vss 1.5e-16
Cw3 ap__t1 ph1__t2 2e-17
Cw4 an ph1 2e-17
Cw5 ap ap__t1 9e-17
Cw6 bp vss 1e-16
.ends rc_pieces
