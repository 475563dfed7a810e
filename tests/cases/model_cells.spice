* stand-in for the sign-off netlist in the runner tests

* first-order low-pass, pole at 1/(2 pi 1k 1.59155n) = 100 kHz
.subckt lowpass in out gnd
r1 in out 1k
c1 out gnd 1.59155n
.ends

* divider to three quarters of the top
.subckt divider top mid gnd
r1 top mid 1k
r2 mid gnd 3k
.ends
