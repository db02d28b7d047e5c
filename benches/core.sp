lecbiquad core: cutoff of the core, biased and loaded by the schematic blocks
.param vdd=1.2 code=63 range=1 ramp=1u
.include ../build/netlist/lecbiquad_dac.spice
.include ../build/netlist/lecbiquad_replica.spice
.include ../build/netlist/lecbiquad_buffer.spice
* the calibration's blocks, idle with CAL low, as the level above instantiates them
.include ../build/netlist/lecbiquad_injector.spice
.include ../build/netlist/lecbiquad_comparator.spice
.include common.sp

* The level above with its n-well estimates; the core is the drawn one, extracted.
.include ../spice/lecbiquad.spice

vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5

.control
set num_threads=1
op
ac dec 50 10k 1g
let gain = vdb(outp,outn)
let dc_db = gain[0]
let level = dc_db - 3
meas ac fc_hz when gain=$&level fall=1
echo "core_dc_db = $&dc_db"
.endc
.end
