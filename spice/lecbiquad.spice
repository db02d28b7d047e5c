* lecbiquad: receive baseband low-pass filter, top level

.subckt lecbiquad VDD VSS INP INN OUTP OUTN IREF D5 D4 D3 D2 D1 D0 RANGE

* BLOCKS
xdac VDD VSS IREF D5 D4 D3 D2 D1 D0 RANGE IOUT lecbiquad_dac
xreplica VDD VSS IOUT RANGE VBL VBH VBN lecbiquad_replica
xcore VDD VSS VBL VBH RANGE D5 D4 D3 D2 D1 D0 INP INN BLP BLN BHP BHN ALP ALN AHP AHN lecbiquad_core

* Outputs are taken crosswise: the core inverts in differential mode.
xbufp VDD VSS BLN BHN OUTP VBN lecbiquad_buffer
xbufn VDD VSS BLP BHP OUTN VBN lecbiquad_buffer

* PARASITIC ESTIMATES
xloads VSS INP INN OUTP OUTN ALP ALN AHP AHN BLP BLN BHP BHN lecbiquad_loads

.ends lecbiquad

* Well junctions and wires of the core, shared by the top level and the capacitance bench.
.subckt lecbiquad_loads VSS INP INN OUTP OUTN ALP ALN AHP AHN BLP BLN BHP BHN

* N-WELL ESTIMATES
* Each follower well sits on its own source. Neither the MOS model nor Magic gives the
* well-to-substrate junction, so it is hung here from the kit's ddnwpsub junction at 0.6 V
* (0.043 fF/um2 and 0.51 fF/um of edge) over the well that each device needs.
cwell_m1hp AHP VSS 40f
cwell_m1hn AHN VSS 40f
cwell_m2hp BHP VSS 23f
cwell_m2hn BHN VSS 23f
cwell_m1lp ALP VSS 18f
cwell_m1ln ALN VSS 18f
cwell_m2lp BLP VSS 12f
cwell_m2ln BLN VSS 12f

* WIRE LOADS
* Estimates until the core is drawn: 10 fF on the wide bank H nets, 5 fF on bank L.
cwire_ahp AHP VSS 10f
cwire_ahn AHN VSS 10f
cwire_bhp BHP VSS 10f
cwire_bhn BHN VSS 10f
cwire_alp ALP VSS 5f
cwire_aln ALN VSS 5f
cwire_blp BLP VSS 5f
cwire_bln BLN VSS 5f
cwire_inp INP VSS 10f
cwire_inn INN VSS 10f
cwire_outp OUTP VSS 5f
cwire_outn OUTN VSS 5f

.ends lecbiquad_loads
