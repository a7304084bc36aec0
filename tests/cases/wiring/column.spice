* Extracted column in the form that the extraction writes, a test input.
.subckt sense_column vvdd vss bl ref data
X0 bl vbp vvdd vvdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
X1 ref vbp vvdd vvdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
Cw0 bl vss 4.5e-15
Cw1 vss ref 4f
Cw2 bl ref 0.25f
Cw3 data bl
+ 1e-16
Cw4 data vss 9e-15
.ends sense_column
.subckt other bl ref
Cw0 bl ref 1p
.ends other
