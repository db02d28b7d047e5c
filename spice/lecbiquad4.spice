* lecbiquad4: fourth-order cascade of the receive baseband low-pass filter, top level

.subckt lecbiquad4 VDD VSS INP INN OUTP OUTN IREF D5 D4 D3 D2 D1 D0 RANGE

* BLOCKS
xdac VDD VSS IREF D5 D4 D3 D2 D1 D0 RANGE VSS IOUT REFN lecbiquad_dac
xreplica VDD VSS IOUT RANGE VBL VBH lecbiquad_replica
xa VDD VSS VBL VBH RANGE D5 D4 D3 D2 D1 D0 INP INN BALP BALN BAHP BAHN AALP AALN AAHP AAHN lecbiquad4_a

xb VDD VSS VBL VBH RANGE D5 D4 D3 D2 D1 D0 BALP BALN BAHP BAHN BBLP BBLN BBHP BBHN ABLP ABLN ABHP ABHN
+ lecbiquad4_b

* Both sections invert, so the outputs follow section b's B nodes on their own side.
xbufp VDD VSS BBLP BBHP OUTP IOUT lecbiquad4_buffer
xbufn VDD VSS BBLN BBHN OUTN IOUT lecbiquad4_buffer

* PARASITIC ESTIMATES
xwells VSS AALP AALN AAHP AAHN BALP BALN BAHP BAHN lecbiquad4_wells
xwires VSS AALP AALN AAHP AAHN BALP BALN BAHP BAHN ABLP ABLN ABHP ABHN BBLP BBLN BBHP BBHN lecbiquad4_wires
cwire_inp INP VSS 10f
cwire_inn INN VSS 10f
cwire_outp OUTP VSS 5f
cwire_outn OUTN VSS 5f

.ends lecbiquad4

* N-WELL JUNCTIONS OF SECTION A
* The core's drawn wells (lecbiquad_wells), with the wells of A grown in proportion to M1.
* Section b's wells are its isolboxes, which the kit models.
.subckt lecbiquad4_wells VSS ALP ALN AHP AHN BLP BLN BHP BHN
cwell_ahp AHP VSS 90f
cwell_ahn AHN VSS 90f
cwell_bhp BHP VSS 118f
cwell_bhn BHN VSS 118f
cwell_alp ALP VSS 40f
cwell_aln ALN VSS 40f
cwell_blp BLP VSS 120f
cwell_bln BLN VSS 120f
.ends lecbiquad4_wells

* WIRE ESTIMATES
* Section a's from the core's extraction (A 110 fF and B 50 fF in bank H), grown on A by the
* longer M1 rows; section b's from the length of its rows, including B_a's run to section b.
.subckt lecbiquad4_wires VSS AALP AALN AAHP AAHN BALP BALN BAHP BAHN ABLP ABLN ABHP ABHN BBLP BBLN BBHP BBHN
cwire_aahp AAHP VSS 140f
cwire_aahn AAHN VSS 140f
cwire_bahp BAHP VSS 70f
cwire_bahn BAHN VSS 70f
cwire_aalp AALP VSS 60f
cwire_aaln AALN VSS 60f
cwire_balp BALP VSS 50f
cwire_baln BALN VSS 50f
cwire_abhp ABHP VSS 30f
cwire_abhn ABHN VSS 30f
cwire_bbhp BBHP VSS 30f
cwire_bbhn BBHN VSS 30f
cwire_ablp ABLP VSS 30f
cwire_abln ABLN VSS 30f
cwire_bblp BBLP VSS 30f
cwire_bbln BBLN VSS 30f
.ends lecbiquad4_wires
