lecbiquad power: supply power after a ramp and settling, no signal
.param vdd=1.2 code=63 range=1 ramp=1u
.include ../spice/lecbiquad.spice
.include common.sp

vinp inp cm 0
vinn inn cm 0

.options method=gear reltol=1e-4

.control
set num_threads=1
alter vdd dc = 0
tran 10n 30u 0 100n
meas tran supply avg v(vdd) from=25u to=30u
meas tran current avg i(vdd) from=25u to=30u
if supply < 0.9
  quit 1
end
let power = -supply * current * 1e6
let idle = -current * 1e6
print power idle
echo "p_uw = $&power"
echo "idd_ua = $&idle"
.endc
.end
