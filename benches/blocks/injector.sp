lecbiquad_injector block bench
* Run from the repository root after `make netlist`: ngspice -b benches/blocks/injector.sp

.control
set num_threads=1
setcs kit = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"
osdi $kit/osdi/psp103.osdi
osdi $kit/osdi/psp103_nqs.osdi
shell mkdir -p build/blocks
set netlist = build/netlist/lecbiquad_injector.spice
set models = build/blocks/injector_models.inc

* CORNERS
set corners = ( tt ss ff )
set names = ( tt slow_cold fast_hot )
set supplies = ( 1.2 1.08 1.32 )
set temperatures = ( 27 0 70 )
set failures = 0

* TONE TIMING
* EN rises at 100 ns and the tone starts at 1 us. BIAS_P in the cell carries only IREF/18 and
* settles within 0.1 % about 2 us after EN, so the figures come from the sixth period.
let start = 1u
let period = 300n
let periods = 6
let last = start + (periods - 1) * period
let stop = start + periods * period + 30n

set index = 1
foreach corner $corners
  set name = $names[$index]
  set vdd = $supplies[$index]
  set temperature = $temperatures[$index]
  echo
  echo CORNER $name: $corner, VDD $vdd V, $temperature C

  * circbyline lowers the case of every line, so the kit paths go through a file
  echo .lib "$kit/models/cornerMOSlv.lib" mos_$corner > $models

  * BENCH CIRCUIT
  * The cell has its own supply so that i(vcell) leaves out the reference source.
  circbyline injector, $corner
  circbyline .include $models
  circbyline .include $netlist
  circbyline .temp $temperature
  circbyline .options method=gear reltol=1e-4
  circbyline vdd vdd 0 $vdd
  circbyline vcell vcell 0 $vdd
  circbyline bref vdd iref_source i = 1u * (temper + 273.15) / 300.15 * min(max(v(vdd), 0) / $vdd, 1)
  circbyline rref vdd iref_source 50meg
  circbyline vref iref_source refn 0
  * stand-in for the DAC's reference diode
  circbyline xdiode refn refn 0 0 sg13_lv_nmos w=1u l=30u ng=1 m=18
  circbyline ven en_source 0 pwl(0 0 99.75n 0 100.25n $vdd)
  circbyline ren en_source en 50
  let tp_start = start + 25n - 0.25n
  let tn_start = start + 175n - 0.25n
  circbyline vtp tp_source 0 pulse(0 $vdd $&tp_start 0.5n 0.5n 99.5n 300n)
  circbyline vtn tn_source 0 pulse(0 $vdd $&tn_start 0.5n 0.5n 99.5n 300n)
  circbyline rtp tp_source tp 50
  circbyline rtn tn_source tn 50
  circbyline xinjector vcell 0 refn en tp tn inp_pin inn_pin lecbiquad_injector
  circbyline vinp inp_pin inp dc 0 ac 0
  circbyline vinn inn_pin inn dc 0 ac 0
  circbyline rinp inp cm 1k
  circbyline rinn inn cm 1k
  circbyline vcm cm 0 0.25
  circbyline cinp inp 0 0.45p
  circbyline cinn inn 0 0.45p
  circbyline .end

  * OFF-STATE INPUT CAPACITANCE
  * The operating point is the one at t = 0, with EN, TP and TN low.
  foreach side inp inn
    alter vinp acmag = 0
    alter vinn acmag = 0
    alter v$side acmag = 1
    set before = "$curplot"
    ac lin 1 1meg 1meg
    strcmp fresh "$curplot" "$before"
    if $fresh ne 0
      let admittance = -i(v$side) / v({$side}_pin)
      let capacitance = imag(admittance) / (2 * pi * 1e6)
      let farads = floor(1e17 * capacitance + 0.5) / 100
      echo {$name}_off_capacitance_{$side}_ff = $&farads
      if capacitance > 20f or capacitance < 0
        echo fail: $name off-state load on $side of $&farads fF
        let count = $failures + 1
        set failures = "$&count"
      end
    else
      echo fail: $name ac run on $side did not complete
      let count = $failures + 1
      set failures = "$&count"
    end
  end
  alter vinp acmag = 0
  alter vinn acmag = 0

  * TONE
  set before = "$curplot"
  tran 0.1n $&stop 0 0.1n
  strcmp fresh "$curplot" "$before"
  if $fresh eq 0
    echo fail: $name transient did not complete
    let count = $failures + 1
    set failures = "$&count"
    remcirc
    let next = $index + 1
    set index = "$&next"
    continue
  end

  let difference = v(inp) - v(inn)
  let common = (v(inp) + v(inn)) / 2 - 0.25
  let deviation_p = abs(v(inp) - 0.25)
  let deviation_n = abs(v(inn) - 0.25)
  let current = i(vinp) - i(vinn)
  let supply = -i(vcell)
  let half = $vdd / 2

  * Settled windows: the second half of each phase
  let tp_from = last + 75n
  let tp_to = last + 125n
  let zero_from = last + 145n
  let zero_to = last + 175n
  let tn_from = last + 225n
  let tn_to = last + 275n
  let period_to = last + period
  let off_from = 50n
  let off_to = 99n
  * A failed meas leaves the sentinel in place
  set results = ( source_tp sink_tp source_tn sink_tn difference_tp difference_tn difference_zero )
  set results = ( $results side_p_tp side_n_tp side_p_tn side_n_tn peak_p peak_n common_period common_tp common_tn )
  set results = ( $results common_zero current_tp current_tn supply_running supply_off )
  set results = ( $results tp_rise_in tp_rise_out tp_fall_in tp_fall_out tn_rise_in tn_rise_out )
  set results = ( $results tn_fall_in tn_fall_out )
  foreach result $results
    let $result = 1e30
  end
  meas tran source_tp avg i(vinp) from=$&tp_from to=$&tp_to
  meas tran sink_tp avg i(vinn) from=$&tp_from to=$&tp_to
  meas tran source_tn avg i(vinn) from=$&tn_from to=$&tn_to
  meas tran sink_tn avg i(vinp) from=$&tn_from to=$&tn_to
  meas tran difference_tp avg difference from=$&tp_from to=$&tp_to
  meas tran difference_tn avg difference from=$&tn_from to=$&tn_to
  meas tran difference_zero avg difference from=$&zero_from to=$&zero_to
  meas tran side_p_tp avg v(inp) from=$&tp_from to=$&tp_to
  meas tran side_n_tp avg v(inn) from=$&tp_from to=$&tp_to
  meas tran side_p_tn avg v(inp) from=$&tn_from to=$&tn_to
  meas tran side_n_tn avg v(inn) from=$&tn_from to=$&tn_to
  meas tran peak_p max deviation_p from=$&last to=$&period_to
  meas tran peak_n max deviation_n from=$&last to=$&period_to
  meas tran common_period avg common from=$&last to=$&period_to
  meas tran common_tp avg common from=$&tp_from to=$&tp_to
  meas tran common_tn avg common from=$&tn_from to=$&tn_to
  meas tran common_zero avg common from=$&zero_from to=$&zero_to
  meas tran current_tp avg current from=$&tp_from to=$&tp_to
  meas tran current_tn avg current from=$&tn_from to=$&tn_to
  meas tran supply_running avg supply from=$&last to=$&period_to
  meas tran supply_off avg supply from=$&off_from to=$&off_to

  * Delays from the TP or TN pin at VDD/2 to the differential current at half its step
  let edge_from = last + 20n
  meas tran tp_rise_in when v(tp) = $&half rise=1 td=$&edge_from
  let target = current_tp / 2
  meas tran tp_rise_out when current = $&target rise=1 td=$&edge_from
  let edge_from = last + 120n
  meas tran tp_fall_in when v(tp) = $&half fall=1 td=$&edge_from
  meas tran tp_fall_out when current = $&target fall=1 td=$&edge_from
  let edge_from = last + 170n
  let target = current_tn / 2
  meas tran tn_rise_in when v(tn) = $&half rise=1 td=$&edge_from
  meas tran tn_rise_out when current = $&target fall=1 td=$&edge_from
  let edge_from = last + 270n
  meas tran tn_fall_in when v(tn) = $&half fall=1 td=$&edge_from
  meas tran tn_fall_out when current = $&target rise=1 td=$&edge_from

  set missing = 0
  foreach result $results
    if $result > 1e29
      echo fail: $name measurement $result failed
      set missing = 1
    end
  end
  if $missing > 0
    let count = $failures + 1
    set failures = "$&count"
    remcirc
    let next = $index + 1
    set index = "$&next"
    continue
  end

  * FIGURES
  let value = floor(1e8 * source_tp + 0.5) / 100
  echo {$name}_source_into_inp_at_tp_ua = $&value
  let value = floor(-1e8 * sink_tp + 0.5) / 100
  echo {$name}_sink_out_of_inn_at_tp_ua = $&value
  let value = floor(1e8 * source_tn + 0.5) / 100
  echo {$name}_source_into_inn_at_tn_ua = $&value
  let value = floor(-1e8 * sink_tn + 0.5) / 100
  echo {$name}_sink_out_of_inp_at_tn_ua = $&value
  let tone = (difference_tp - difference_tn) / 2
  let value = floor(1e5 * tone + 0.5) / 100
  echo {$name}_tone_differential_mv = $&value
  let side = max(max(abs(side_p_tp - 0.25), abs(side_n_tp - 0.25)), max(abs(side_p_tn - 0.25), abs(side_n_tn - 0.25)))
  let value = floor(1e5 * side + 0.5) / 100
  echo {$name}_tone_largest_side_mv = $&value
  let value = floor(1e5 * max(peak_p, peak_n) + 0.5) / 100
  echo {$name}_tone_peak_side_mv = $&value
  let value = floor(1e5 * common_period + 0.5) / 100
  echo {$name}_common_mode_shift_mv = $&value
  let worst = max(max(abs(common_tp), abs(common_tn)), abs(common_zero))
  let value = floor(1e5 * worst + 0.5) / 100
  echo {$name}_common_mode_worst_phase_mv = $&value
  let value = floor(1e5 * difference_zero + 0.5) / 100
  echo {$name}_zero_residual_mv = $&value
  let delay = tp_rise_out - tp_rise_in
  let value = floor(1e12 * delay + 0.5) / 1000
  echo {$name}_delay_tp_rise_ns = $&value
  let delay = tp_fall_out - tp_fall_in
  let value = floor(1e12 * delay + 0.5) / 1000
  echo {$name}_delay_tp_fall_ns = $&value
  let delay = tn_rise_out - tn_rise_in
  let value = floor(1e12 * delay + 0.5) / 1000
  echo {$name}_delay_tn_rise_ns = $&value
  let delay = tn_fall_out - tn_fall_in
  let value = floor(1e12 * delay + 0.5) / 1000
  echo {$name}_delay_tn_fall_ns = $&value
  let value = floor(1e8 * supply_running + 0.5) / 100
  echo {$name}_supply_running_ua = $&value
  let value = floor(1e11 * supply_off + 0.5) / 1000
  echo {$name}_supply_off_na = $&value

  * LIMITS
  let largest = max(max(source_tp, -sink_tp), max(source_tn, -sink_tn))
  if largest > 12u
    echo fail: $name injected current above 12 uA
    let count = $failures + 1
    set failures = "$&count"
  end
  if side > 12m
    echo fail: $name tone above 12 mV on one side
    let count = $failures + 1
    set failures = "$&count"
  end
  if worst > 1m
    echo fail: $name common mode moves by more than 1 mV
    let count = $failures + 1
    set failures = "$&count"
  end

  remcirc
  let next = $index + 1
  set index = "$&next"
end

if $failures > 0
  echo injector: $failures failures
  quit 1
end
.endc
.end
