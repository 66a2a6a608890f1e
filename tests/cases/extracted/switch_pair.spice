* switch_pair, written for the parser's tests in the form Magic's extraction takes
.subckt switch_pair ap an bp bn ph1 vss
X0 bp ph1 ap vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X1 bn ph1 an vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28
+ ps=2.28 w=2 l=0.5
Cw0 ap vss 1.0e-16
Cw1 an vss 1.0e-16
Cw2 ap ph1 7.5e-17
Cw3 an ph1 0.075f
Cw4 bp vss 2.0e-16
Cw5 bn vss 1.5e-16
Cw6 bp ph1 4.0e-17
Rfloat0 untied_substrate 0 1e15
.ends switch_pair
