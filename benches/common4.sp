* Shared testbench parts of the fourth-order cascade, with its load.
.include source.sp

* FILTER AND LOAD
xdut vdd 0 gp gn outp outn iref d5 d4 d3 d2 d1 d0 range lecbiquad4
clp outp 0 1p
cln outn 0 1p
