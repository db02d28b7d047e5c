* Shared testbench parts of the second-order filter, with its load.
.include source.sp

* FILTER AND LOAD
* With CAL low the clock is held and the logic is its CAL-low state in transistors.
.include ../spice/lecbiquad_logic_cal0.spice
xdut vdd 0 gp gn outp outn iref d5 d4 d3 d2 d1 d0 range 0 vdd 0 0 0 0 0 0 0 0 0 done calerr
+ code5 code4 code3 code2 code1 code0 lecbiquad
clp outp 0 1p
cln outn 0 1p
