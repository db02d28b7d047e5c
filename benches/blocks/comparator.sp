lecbiquad_comparator block bench
* Run from the repository root after `make netlist`: ngspice -b benches/blocks/comparator.sp

.control
set num_threads=1
setcs kit = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"
osdi $kit/osdi/psp103.osdi
osdi $kit/osdi/psp103_nqs.osdi
shell mkdir -p build/blocks

* CORNERS
* The MIM corner goes with the MOS corner that makes the input load largest.
set corners = ( tt ss ff )
set names = ( tt slow_cold fast_hot )
set supplies = ( 1.2 1.08 1.32 )
set temperatures = ( 27 0 70 )
set capacitors = ( cap_typ cap_wcs cap_bcs )
set levels = ( 0.43 0.95 )
set seeds = 5
set failures = 0
set summary = ( )

* Steps of INP - INN between the edges, one per period, so that OUT toggles every decision
set steps = ( -5 1 -1 0.3 -0.3 )
set expected = ( 0 1 0 1 0 )

* OFFSET UNDER MISMATCH
* This section runs first because ngspice-45 crashed in it after the corner runs.
* One decision a run, bisected on the step between the edges. OUT high means the step is above
* the offset. agauss draws when a circuit is read, so each seed reads the circuit again. EN is
* high from the start, so the transient begins from the auto-zeroed operating point.
echo .lib "$kit/models/cornerMOSlv.lib" mos_tt_mismatch > build/blocks/comparator_models.inc
echo .lib "$kit/models/cornerCAP.lib" cap_typ_mismatch >> build/blocks/comparator_models.inc
set total = 0
set squares = 0
set seed = 1
while $seed <= $seeds
  setseed $seed
  circbyline comparator offset
  circbyline .include build/blocks/comparator_models.inc
  circbyline .include build/netlist/lecbiquad_comparator.spice
  circbyline .temp 27
  circbyline .options method=gear reltol=1e-4
  circbyline vdd vdd 0 1.2
  circbyline ven en 0 1.2
  circbyline vclock clock_source 0 pulse(0 1.2 10n 0.5n 0.5n 49.5n 300n)
  circbyline rclock clock_source clk 50
  circbyline vstep step 0 0
  circbyline bplus source_plus 0 v = 0.7 + 0.5 * v(step) * min(max((time - 30n) / 1n, 0), 1)
  circbyline bminus source_minus 0 v = 0.7 - 0.5 * v(step) * min(max((time - 30n) / 1n, 0), 1)
  circbyline rplus source_plus inp 20k
  circbyline rminus source_minus inn 20k
  circbyline cplus inp 0 0.5p
  circbyline cminus inn 0 0.5p
  circbyline x1 vdd 0 en inp inn clk out lecbiquad_comparator
  circbyline .end
  set low = -20m
  set high = 20m
  foreach iteration 1 2 3 4 5 6 7 8 9 10 11
    let middle = ($low + $high) / 2
    set middle_text = "$&middle"
    alter vstep dc = $middle_text
    tran 0.2n 85n
    let reading = -1
    meas tran reading find v(out) at = 82n
    if reading < -0.5
      echo fail: offset seed $seed not measured
      let count = $failures + 1
      set failures = "$&count"
    end
    if reading > 0.6
      set high = $middle_text
    else
      set low = $middle_text
    end
  end
  let offset = ($low + $high) / 2
  let offset_mv = floor(100 * 1e3 * offset + 0.5) / 100
  echo offset_seed_{$seed}_mV = $&offset_mv
  let sum = $total + offset
  let sumsq = $squares + offset * offset
  set total = "$&sum"
  set squares = "$&sumsq"
  remcirc
  destroy all
  let next = $seed + 1
  set seed = "$&next"
end
let sigma = sqrt($squares / $seeds)
let sigma_mv = floor(100 * 1e3 * sigma + 0.5) / 100
echo offset_rms_over_seeds_mV = $&sigma_mv
setplot const

let cix = 1
foreach corner $corners
  set name = $names[$&cix]
  set vdd = $supplies[$&cix]
  set temperature = $temperatures[$&cix]
  set capacitor = $capacitors[$&cix]
  echo
  echo CORNER $name: $corner, VDD $vdd V, $temperature C

  * circbyline lowers the case of every line, so the kit paths go through a file
  echo .lib "$kit/models/cornerMOSlv.lib" mos_$corner > build/blocks/comparator_models.inc
  echo .lib "$kit/models/cornerCAP.lib" $capacitor >> build/blocks/comparator_models.inc

  * DECISIONS
  * The step source stands for a B node driven through 20 kOhm, so a step settles within a
  * quarter period. The 6 MOhm source is in the disturbance run below.
  set runs = ( 0.43 0.95 0.7 )
  set periods = ( 300n 300n 100n )
  set worst_time = 0
  set wrong = 0
  set gains = 0
  set run = 1
  foreach level $runs
    set period = $periods[$run]
    circbyline comparator decisions, $corner
    circbyline .include build/blocks/comparator_models.inc
    circbyline .include build/netlist/lecbiquad_comparator.spice
    circbyline .temp $temperature
    circbyline .options method=gear reltol=1e-4
    circbyline .param period = $period
    circbyline vdd vdd 0 $vdd
    circbyline ven en 0 $vdd
    circbyline vclock clock_source 0 pulse(0 $vdd 20n 0.5n 0.5n {period / 2 - 0.5n} {period})
    circbyline rclock clock_source clk 50
    circbyline vdiff diff 0 pwl(0 0 {period/4+20n} 0 {period/4+21n} -5m {5*period/4+20n} -5m {5*period/4+21n} -4m {9*period/4+20n} -4m {9*period/4+21n} -5m {13*period/4+20n} -5m {13*period/4+21n} -4.7m {17*period/4+20n} -4.7m {17*period/4+21n} -5m)
    circbyline vlevel level 0 $level
    circbyline bplus source_plus 0 v = v(level) + 0.5 * v(diff)
    circbyline bminus source_minus 0 v = v(level) - 0.5 * v(diff)
    circbyline rplus source_plus inp 20k
    circbyline rminus source_minus inn 20k
    circbyline cplus inp 0 0.5p
    circbyline cminus inn 0 0.5p
    circbyline x1 vdd 0 en inp inn clk out lecbiquad_comparator
    circbyline .save v(clk) v(out) v(x1.gp) v(x1.gn) v(x1.clkd) v(x1.window) i(vdd)
    circbyline .end

    setplot const
    let stop_time = 20n + 5.2 * $period
    tran 0.2n $&stop_time
    let period = $period
    let half = $vdd / 2
    let clock = v(clk)
    let output = v(out)
    let gate = v(x1.gp) - v(x1.gn)

    * A failed meas leaves the value of -1 set before it
    foreach kix 1 2 3 4 5
      set step = $steps[$kix]
      let fall = -1
      let decided = -1
      let reading = -1
      let edge = 20n + ($kix - 0.5) * period
      meas tran fall when clock = half fall = $kix
      meas tran decided when output = half cross = 1 td = $&edge
      let check = fall + 22n
      meas tran reading find output at = $&check
      set want = $expected[$kix]
      let miss = abs((reading gt half) - $want)
      if fall < 0 or reading < -0.5
        echo fail: $name level $level V, decision $kix not measured
        let count = $failures + 1
        set failures = "$&count"
      else
        if miss > 0.5
          echo fail: $name level $level V period $period, decision at $step mV is wrong
          let count = $wrong + 1
          set wrong = "$&count"
        end
      end
      if $kix > 1
        let delay = decided - fall
        if decided < 0 or delay > period / 2
          let delay = 1
        end
        if delay > $worst_time
          set worst_time = "$&delay"
        end
        if $kix = 2
          let decision_ns = floor(100 * delay * 1e9 + 0.5) / 100
          echo decision_time_1mV_rise_{$level}V_ns = $&decision_ns
        end
        if $kix = 3
          let decision_ns = floor(100 * delay * 1e9 + 0.5) / 100
          echo decision_time_1mV_fall_{$level}V_ns = $&decision_ns
        end
      end
    end

    * attenuation from B to G over the +1 mV step of decision 2
    let before = 20n + period + 5n
    let after = 20n + 1.5 * period - 2n
    let start = 0
    let stop = 0
    meas tran start find gate at = $&before
    meas tran stop find gate at = $&after
    let gain = (stop - start) / 1m
    let gain_text = floor(1000 * gain + 0.5) / 1000
    echo attenuation_{$level}V = $&gain_text
    let sum = $gains + gain
    set gains = "$&sum"

    if $run = 1
      * SAMPLE DELAY AND SUPPLY
      * The sample is taken when CLKD passes VDD - 0.3 V and the sampling PMOS stops conducting.
      let rising = -1
      let driver = -1
      let sample = -1
      let switch_level = $vdd - 0.3
      meas tran rising when clock = half rise = 1
      meas tran driver when v(x1.clkd) = half rise = 1
      meas tran sample when v(x1.clkd) = switch_level rise = 1
      let window = -1
      meas tran window trig v(x1.window) val = $&half rise = 1 targ v(x1.window) val = $&half fall = 1
      let supply = 0
      let from_time = 20n + period
      let to_time = 20n + 4 * period
      meas tran supply avg i(vdd) from = $&from_time to = $&to_time
      if rising < 0 or driver < 0 or sample < 0 or window < 0
        echo fail: $name timing not measured
        let count = $failures + 1
        set failures = "$&count"
      end
      let driver_ps = floor(1e12 * (driver - rising) + 0.5)
      let sample_ps = floor(1e12 * (sample - rising) + 0.5)
      let window_ns = floor(100 * window * 1e9 + 0.5) / 100
      let supply_ua = floor(-1e8 * supply + 0.5) / 100
      echo driver_delay_ps = $&driver_ps
      echo sample_delay_ps = $&sample_ps
      echo isolation_window_ns = $&window_ns
      echo supply_current_enabled_3.33MHz_uA = $&supply_ua
      set sample_text = "$&sample_ps"
      set supply_text = "$&supply_ua"
    end
    remcirc
    destroy all
    let next = $run + 1
    set run = "$&next"
  end
  let worst_ns = floor(100 * $worst_time * 1e9 + 0.5) / 100
  echo worst_decision_time_ns = $&worst_ns
  set worst_text = "$&worst_ns"
  echo wrong_decisions = $wrong
  if $worst_time > 20n
    echo fail: $name decision slower than 20 ns
    let count = $failures + 1
    set failures = "$&count"
  end
  if $wrong > 0
    let count = $failures + 1
    set failures = "$&count"
  end
  let attenuation = $gains / 3
  set attenuation_text = "$&attenuation"

  * DISTURBANCE
  * Both B nodes hang on 6 MOhm and 0.5 pF, the low range's 1/gm, at a constant level.
  foreach level $levels
    circbyline comparator disturbance, $corner
    circbyline .include build/blocks/comparator_models.inc
    circbyline .include build/netlist/lecbiquad_comparator.spice
    circbyline .temp $temperature
    circbyline .options method=gear reltol=1e-4
    circbyline vdd vdd 0 $vdd
    circbyline ven en 0 $vdd
    circbyline vclock clock_source 0 pulse(0 $vdd 20n 0.5n 0.5n 149.5n 300n)
    circbyline rclock clock_source clk 50
    circbyline vlevel level 0 $level
    circbyline rplus level inp 6meg
    circbyline rminus level inn 6meg
    circbyline cplus inp 0 0.5p
    circbyline cminus inn 0 0.5p
    circbyline x1 vdd 0 en inp inn clk out lecbiquad_comparator
    circbyline .save v(inp) v(inn)
    circbyline .end
    tran 0.2n 800n
    let deviation = v(inp) - $level
    let split = v(inp) - v(inn)
    let peak = vecmax(abs(deviation))
    let split_peak = vecmax(abs(split))
    let residue = 1
    meas tran residue find deviation at = 468n
    if residue > 0.5
      echo fail: $name disturbance not measured
      let count = $failures + 1
      set failures = "$&count"
    end
    let peak_mv = floor(1000 * 1e3 * peak + 0.5) / 1000
    let residue_mv = floor(1000 * 1e3 * residue + 0.5) / 1000
    let split_uv = floor(10 * 1e6 * split_peak + 0.5) / 10
    echo disturbance_peak_{$level}V_mV = $&peak_mv
    echo disturbance_residue_one_period_{$level}V_mV = $&residue_mv
    echo disturbance_differential_peak_{$level}V_uV = $&split_uv
    if $level < 0.7
      set peak_low = "$&peak_mv"
    else
      set peak_high = "$&peak_mv"
    end
    remcirc
    destroy all
  end

  * INPUT LOAD AND NOISE
  circbyline comparator load, $corner
  circbyline .include build/blocks/comparator_models.inc
  circbyline .include build/netlist/lecbiquad_comparator.spice
  circbyline .temp $temperature
  circbyline .options method=gear reltol=1e-4
  circbyline vdd vdd 0 $vdd
  circbyline ven en 0 $vdd
  circbyline vclock clock_source 0 pulse(0 $vdd 20n 0.5n 0.5n 149.5n 300n)
  circbyline rclock clock_source clk 50
  circbyline vplus inp 0 pwl(0 0.7 1.52u 0.8) ac 1
  circbyline vminus inn 0 0.7
  circbyline x1 vdd 0 en inp inn clk out lecbiquad_comparator
  circbyline .end

  op
  ac lin 1 1meg 1meg
  let idle_load = -imag(i(vplus)) / (2 * pi * 1meg)
  let idle_ff = floor(100 * 1e15 * idle_load + 0.5) / 100
  echo load_idle_fF = $&idle_ff
  set idle_text = "$&idle_load"
  set idle_ff_text = "$&idle_ff"

  alter ven dc = 0
  op
  ac lin 1 1meg 1meg
  let disabled_load = -imag(i(vplus)) / (2 * pi * 1meg)
  let disabled_ff = floor(100 * 1e15 * disabled_load + 0.5) / 100
  echo load_disabled_fF = $&disabled_ff
  alter ven dc = $vdd

  * Estimate only: kT/C of the two samples on each side, 2 kT / (Cs a (1 - a)) differential,
  * without the preamplifier's own noise.
  let boltzmann = 1.380649e-23 * ($temperature + 273.15)
  let estimate = sqrt(2 * boltzmann / ($idle_text * $attenuation_text * (1 - $attenuation_text)))
  let estimate_uv = floor(1e6 * estimate + 0.5)
  echo noise_per_decision_kTC_estimate_uVrms = $&estimate_uv
  set estimate_text = "$&estimate_uv"

  * The clocked load is the charge drawn over three whole periods of a slow ramp.
  tran 0.2n 1.25u
  let charge = 0
  meas tran charge integ i(vplus) from = 310n to = 1.21u
  let clocked_load = -charge / (0.1 * 900n / 1.52u)
  let clocked_ff = floor(100 * 1e15 * clocked_load + 0.5) / 100
  echo load_clocked_average_fF = $&clocked_ff
  set clocked_ff_text = "$&clocked_ff"
  if $idle_text > 10f or disabled_load > 10f or clocked_load > 10f or clocked_load <= 0
    echo fail: $name input load above 10 fF
    let count = $failures + 1
    set failures = "$&count"
  end
  remcirc
  destroy all

  * IDLE SUPPLY AND ENABLE SETTLING
  * One decision first sets the output latch, whose operating point is otherwise metastable and
  * draws crowbar current. EN then falls at 200 ns and rises again at 600 ns with CLK low.
  * Settled means G, H and the second stage's outputs within 0.5 mV of their values 2 us later.
  circbyline comparator enable, $corner
  circbyline .include build/blocks/comparator_models.inc
  circbyline .include build/netlist/lecbiquad_comparator.spice
  circbyline .temp $temperature
  circbyline .options method=gear reltol=1e-4
  circbyline vdd vdd 0 $vdd
  circbyline ven en 0 pwl(0 $vdd 200n $vdd 200.5n 0 600n 0 600.5n $vdd)
  circbyline vclock clk 0 pulse(0 $vdd 20n 0.5n 0.5n 40n 10u)
  circbyline vplus inp 0 0.7
  circbyline vminus inn 0 0.7
  circbyline x1 vdd 0 en inp inn clk out lecbiquad_comparator
  circbyline .save v(x1.gp) v(x1.hp) v(x1.cp) i(vdd)
  circbyline .end
  tran 0.2n 2.6u
  let enabled = 0
  let disabled = 0
  meas tran enabled avg i(vdd) from = 150n to = 190n
  meas tran disabled avg i(vdd) from = 500n to = 590n
  let enabled_ua = floor(-1e8 * enabled + 0.5) / 100
  let idle_na = floor(-1e11 * disabled + 0.5) / 100
  echo supply_current_idle_enabled_uA = $&enabled_ua
  echo supply_current_disabled_nA = $&idle_na
  set idle_na_text = "$&idle_na"
  let settling = 0
  foreach node gp hp cp
    let final = 0
    meas tran final find v(x1.$node) at = 2.55u
    let error = abs(v(x1.$node) - final)
    let settled = -1
    meas tran settled when error = 0.5m cross = last
    if settled < 0
      echo fail: $name enable settling of $node not measured
      let count = $failures + 1
      set failures = "$&count"
    end
    if settled - 600n > settling
      let settling = settled - 600n
    end
  end
  let settling_ns = floor(10 * 1e9 * settling + 0.5) / 10
  echo enable_settling_ns = $&settling_ns
  set settling_text = "$&settling_ns"

  set summary = ( $summary "$name $worst_text $wrong $idle_ff_text $clocked_ff_text $peak_low $peak_high $sample_text $supply_text $idle_na_text $settling_text $estimate_text" )
  remcirc
  setplot const
  destroy all
  let cix = cix + 1
end

* SUMMARY
echo
echo corner worst_decision_ns wrong load_idle_fF load_clocked_fF disturbance_0.43V_mV disturbance_0.95V_mV sample_delay_ps supply_uA disabled_nA enable_settling_ns noise_uVrms
foreach line $summary
  echo $line
end
echo failures: $failures
if $failures > 0
  quit 1
end
.endc
.end
