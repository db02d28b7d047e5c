* Nominal cutoff at tt from the DAC law; it sizes the time step and the run after the step.
.param fcnom = {(code + 1) * ((1 - range) * 34e3 + range * 360e3)}
.csparam fcnom = {fcnom}

* 50 mV differential step at the end of the hold of common.sp, 10 ns edges
vinp inp cm pwl(0 0 {hold} 0 {hold + 10n} 25m)
vinn inn cm pwl(0 0 {hold} 0 {hold + 10n} -25m)

.options method=gear reltol=1e-4

.control
set num_threads=1

* 25 points a period of the nominal cutoff, then 40 time constants after the step
let tmax = 1 / (25 * fcnom)
let stop = hold + 40 / (2 * pi * fcnom)
set tmax = "$&tmax"
set tstop = "$&stop"
set thold = "$&hold"
alter vdd dc = 0
alter vcm dc = 0
save v(outp) v(outn) i(vdd) v(vdd)
tran $tmax $tstop 0 $tmax

let common = (v(outp) + v(outn)) / 2
let diff = v(outp) - v(outn)

* A failed meas leaves its vector as it was, so each one starts from a value it cannot give.
let settled = -1
let before = 10
let peak = -1
let startup = -1
let settle = -1
let supply = -1
let current = 1
let power_from = 0.9 * hold

* START-UP
meas tran settled find common at=$thold
let deviation = abs(common - settled)
meas tran startup when deviation=1m fall=last to=$thold
meas tran supply avg v(vdd) from=$&power_from to=$thold
meas tran current avg i(vdd) from=$&power_from to=$thold

* STEP
* Times reach meas as text rounded to six digits, which can fall past the last point, so the
* final value is the last point itself and the later windows run to the end.
let last = length(diff) - 1
let final = diff[last]
meas tran before find diff at=$thold
meas tran peak max diff from=$thold
let distance = abs(diff - final) / abs(final - before)
meas tran settle when distance=0.01 fall=last from=$thold

let failed = 0
if settled <= 0
  echo "step: no settled common mode at the step"
  let failed = 1
end
if startup <= 0
  echo "step: the common mode never came within 1 mV of its settled value"
  let failed = 1
end
if supply < 0.9
  echo "step: the supply did not reach its level"
  let failed = 1
end
if current >= 0
  echo "step: no supply current was measured"
  let failed = 1
end
if abs(before) >= 1
  echo "step: no output level before the step"
  let failed = 1
end
if final - before < 25m
  echo "step: the output step is under half the input step"
  let failed = 1
end
if peak < final
  echo "step: no peak after the step"
  let failed = 1
end
if settle <= hold
  echo "step: the output never settled within 1 % of its step"
  let failed = 1
end
if failed > 0
  quit 1
end

let startup_us = startup * 1e6
let overshoot_pct = 100 * (peak - final) / (final - before)
let settle_us = (settle - hold) * 1e6
let hold_us = hold * 1e6
let p_uw = -supply * current * 1e6
let idd_ua = -current * 1e6
echo "startup_us = $&startup_us"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_us = $&settle_us"
echo "hold_us = $&hold_us"
echo "p_hold_uw = $&p_uw"
echo "idd_hold_ua = $&idd_ua"
.endc
.end
