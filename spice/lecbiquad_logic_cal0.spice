* lecbiquad_logic held with CAL low, in transistors

* It is what the logic is after a reset with CAL at 0: the code mux passes D5..D0 to the kit's
* output buffers, and every other output is low. Benches that take an operating point use it, since
* d_cosim serves one transient analysis only. The kit's buffers are the same instances, in the
* same order, as in lecbiquad_logic.spice, so that a mismatch seed draws the same devices.
.subckt lecbiquad_logic VDD VSS CLK RSTN CAL RANGE NDIV7 NDIV6 NDIV5 NDIV4 NDIV3 NDIV2 NDIV1
+ NDIV0 D5 D4 D3 D2 D1 D0 CMPH CMPL CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ HALF TONEEN TONEP TONEN STROBEH STROBEL DONE CALERR

* INPUT CELLS
xcompareh CMPHI CMPH VDD VSS sg13g2_buf_1
xcomparel CMPLI CMPL VDD VSS sg13g2_buf_1

* OUTPUT CELLS
xcode5 CODE5 D5 VDD VSS sg13g2_buf_1
xcode4 CODE4 D4 VDD VSS sg13g2_buf_1
xcode3 CODE3 D3 VDD VSS sg13g2_buf_1
xcode2 CODE2 D2 VDD VSS sg13g2_buf_1
xcode1 CODE1 D1 VDD VSS sg13g2_buf_1
xcode0 CODE0 D0 VDD VSS sg13g2_buf_1
xhalf HALF VSS VDD VSS sg13g2_buf_1
xtoneen TONEEN VSS VDD VSS sg13g2_buf_1
xtonep TONEP VSS VDD VSS sg13g2_buf_1
xtonen TONEN VSS VDD VSS sg13g2_buf_1
xstrobeh STROBEH VSS VDD VSS sg13g2_buf_1
xstrobel STROBEL VSS VDD VSS sg13g2_buf_1
xdone DONE VSS VDD VSS sg13g2_buf_1
xcalerr CALERR VSS VDD VSS sg13g2_buf_1
.ends lecbiquad_logic
