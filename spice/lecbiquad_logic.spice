* lecbiquad_logic: the calibration logic, run by d_cosim from Icarus

.subckt lecbiquad_logic VDD VSS CLK RSTN CAL RANGE NDIV7 NDIV6 NDIV5 NDIV4 NDIV3 NDIV2 NDIV1
+ NDIV0 D5 D4 D3 D2 D1 D0 CMPH CMPL CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ HALF TONEEN TONEP TONEN STROBEH STROBEL DONE CALERR

* INPUT CELLS
xcompareh CMPHI CMPH VDD VSS sg13g2_buf_1
xcomparel CMPLI CMPL VDD VSS sg13g2_buf_1

* LOGIC
* The bench gives the model lecbiquad_cal_cosim, with the path of the compiled logic.
* One threshold per bridge: with two, the band between them reads x, and Icarus counts both
* 0-to-x and x-to-1 as rising edges.
ainputs [CLK RSTN CAL RANGE NDIV7 NDIV6 NDIV5 NDIV4 NDIV3 NDIV2 NDIV1 NDIV0 D5 D4 D3 D2 D1 D0
+ CMPHI CMPLI] [dclk drstn dcal drange dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dd5 dd4 dd3 dd2 dd1 dd0
+ dcmph dcmpl] lecbiquad_logic_in
asearch [dclk drstn dcal drange dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dd5 dd4 dd3 dd2 dd1 dd0 dcmph
+ dcmpl] [dc5 dc4 dc3 dc2 dc1 dc0 dhalf den dtp dtn dsh dsl ddone derr] lecbiquad_cal_cosim
aoutputs [dc5 dc4 dc3 dc2 dc1 dc0 dhalf den dtp dtn dsh dsl ddone derr]
+ [CODE5I CODE4I CODE3I CODE2I CODE1I CODE0I HALFI TONEENI TONEPI TONENI STROBEHI STROBELI
+ DONEI CALERRI] lecbiquad_logic_out

* OUTPUT CELLS
xcode5 CODE5 CODE5I VDD VSS sg13g2_buf_1
xcode4 CODE4 CODE4I VDD VSS sg13g2_buf_1
xcode3 CODE3 CODE3I VDD VSS sg13g2_buf_1
xcode2 CODE2 CODE2I VDD VSS sg13g2_buf_1
xcode1 CODE1 CODE1I VDD VSS sg13g2_buf_1
xcode0 CODE0 CODE0I VDD VSS sg13g2_buf_1
xhalf HALF HALFI VDD VSS sg13g2_buf_1
xtoneen TONEEN TONEENI VDD VSS sg13g2_buf_1
xtonep TONEP TONEPI VDD VSS sg13g2_buf_1
xtonen TONEN TONENI VDD VSS sg13g2_buf_1
xstrobeh STROBEH STROBEHI VDD VSS sg13g2_buf_1
xstrobel STROBEL STROBELI VDD VSS sg13g2_buf_1
xdone DONE DONEI VDD VSS sg13g2_buf_1
xcalerr CALERR CALERRI VDD VSS sg13g2_buf_1
.ends lecbiquad_logic

* BRIDGES
* They stand for the logic's own gates, ahead of the kit's buffers above. The bridges' delays
* are set, since XSPICE gives them 1 ns by default.
.model lecbiquad_logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model lecbiquad_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
