vinp inp cm 0
vinn inn cm 0

.options method=gear reltol=1e-4

.control
set num_threads=1
* The supply is averaged over the last tenth of the hold of common.sp, after the bias has
* settled: a fixed 25 to 30 us window read the high range 0.2 to 3.6 % low and the low range
* at a fraction of its power.
let from = 0.9 * hold
let step = hold / 2000
set tstop = "$&hold"
set tstep = "$&step"
alter vdd dc = 0
alter vcm dc = 0
save v(vdd) vdd#branch
tran $tstep $tstop 0 $tstep
meas tran supply avg v(vdd) from=$&from to=$tstop
meas tran current avg i(vdd) from=$&from to=$tstop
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
