* lecbiquad: receive baseband low-pass filter, top level

.subckt lecbiquad VDD VSS INP INN OUTP OUTN IREF D5 D4 D3 D2 D1 D0 RANGE
+ CLK RSTN CAL NDIV7 NDIV6 NDIV5 NDIV4 NDIV3 NDIV2 NDIV1 NDIV0 DONE CALERR
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* CALIBRATION LOGIC
* With CAL low the logic passes D5..D0 to CODE5..CODE0, and the injector and the comparators
* are idle. The definition of lecbiquad_logic comes with the bench.
xlogic VDD VSS CLK RSTN CAL RANGE NDIV7 NDIV6 NDIV5 NDIV4 NDIV3 NDIV2 NDIV1 NDIV0
+ D5 D4 D3 D2 D1 D0 CMPH CMPL CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ HALF TONEEN TONEP TONEN STROBEH STROBEL DONE CALERR lecbiquad_logic

* BLOCKS
xdac VDD VSS IREF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RANGE HALF IOUT REFN lecbiquad_dac
xreplica VDD VSS IOUT RANGE VBL VBH lecbiquad_replica
xcore VDD VSS VBL VBH RANGE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 INP INN BLP BLN BHP BHN ALP ALN
+ AHP AHN lecbiquad_core

* Outputs are taken crosswise: the core inverts in differential mode. The sinks' gates hang on
* the replica's IOUT diode.
xbufp VDD VSS BLN BHN OUTP IOUT lecbiquad_buffer
xbufn VDD VSS BLP BHP OUTN IOUT lecbiquad_buffer

* CALIBRATION FRONT END
* The tone goes in at the inputs, and each bank's comparator watches its own B nodes, which
* lag the tone by 90 degrees at w0. B, not the output, because the buffer's pole lags 10 to 16
* degrees at fc. P goes on the comparator's plus input: by B's phase against the tone its output
* is then high while the cutoff is below the tone, as the logic takes it (no whole run has shown
* it yet).
xinject VDD VSS REFN TONEEN TONEP TONEN INP INN lecbiquad_injector
xcompareh VDD VSS TONEEN BHP BHN STROBEH CMPH lecbiquad_comparator
xcomparel VDD VSS TONEEN BLP BLN STROBEL CMPL lecbiquad_comparator

* PARASITIC ESTIMATES
xwells VSS ALP ALN AHP AHN BLP BLN BHP BHN lecbiquad_wells

* Wires between the blocks; the core's own wires come from its extracted layout.
cwire_inp INP VSS 10f
cwire_inn INN VSS 10f
cwire_outp OUTP VSS 5f
cwire_outn OUTN VSS 5f

.ends lecbiquad

* N-WELL JUNCTIONS OF THE CORE
* Each follower well sits on its own source. Neither the MOS model nor Magic gives the
* well-to-substrate junction, so it is hung here from the kit's ddnwpsub junction at 0.6 V
* (0.043 fF/um2 and 0.51 fF/um of edge) over the wells drawn in layout/lecbiquad_core.tcl.
* Side P of M1 is split in two wells and side N in one, hence the P/N difference. Each B has
* two wells, one under the M2 segments and one under SWB and the complementary dummies.
.subckt lecbiquad_wells VSS ALP ALN AHP AHN BLP BLN BHP BHN
cwell_ahp AHP VSS 62f
cwell_ahn AHN VSS 47f
cwell_bhp BHP VSS 118f
cwell_bhn BHN VSS 118f
cwell_alp ALP VSS 34f
cwell_aln ALN VSS 20f
cwell_blp BLP VSS 120f
cwell_bln BLN VSS 120f
.ends lecbiquad_wells
