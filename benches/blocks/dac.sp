lecbiquad_dac block bench
* Run from the repository root after `make netlist`: ngspice -b benches/blocks/dac.sp

.control
set num_threads=1
setcs kit = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"
osdi $kit/osdi/psp103.osdi
osdi $kit/osdi/psp103_nqs.osdi
shell mkdir -p build/blocks

* CORNERS
set corners = ( tt ss ff )
set names = ( tt slow_cold fast_hot )
set supplies = ( 1.2 1.08 1.32 )
set temperatures = ( 27 0 70 )
set levels = ( 0.25 0.75 )
set seeds = 20
set failures = 0
set summary = ( )

set index = 1
foreach corner $corners
  set name = $names[$index]
  set vdd = $supplies[$index]
  set temperature = $temperatures[$index]
  echo
  echo CORNER $name: $corner, VDD $vdd V, $temperature C

  * Pass 1 holds IOUT at fixed levels, pass 2 starts the DAC from a supply ramp, and passes 3
  * on are one mismatch seed each. agauss draws when a circuit is read, so each seed reads the
  * circuit again after setseed.
  set total = 0
  set squares = 0
  set worst = 0
  set smallest = 100
  set pass = 1
  while $pass <= $seeds + 2
    let number = $pass - 2
    set seed = "$&number"
    * circbyline lowers the case of every line, so the kit paths go through a file
    if $seed > 0
      setseed $seed
      echo .lib "$kit/models/cornerMOSlv.lib" mos_{$corner}_mismatch > build/blocks/dac_models.inc
      echo .lib "$kit/models/cornerMOShv.lib" mos_{$corner}_mismatch >> build/blocks/dac_models.inc
    else
      echo .lib "$kit/models/cornerMOSlv.lib" mos_$corner > build/blocks/dac_models.inc
      echo .lib "$kit/models/cornerMOShv.lib" mos_$corner >> build/blocks/dac_models.inc
    end

    * BENCH CIRCUIT
    * IREF and the pins follow VDD as in the filter's testbenches. The tight tolerance is needed:
    * at reltol = 1e-4 one operating point of 80 stopped with BIAS 0.9 mV off, a 2.5 % error.
    circbyline dac, $corner
    circbyline .include build/blocks/dac_models.inc
    circbyline .include build/netlist/lecbiquad_dac.spice
    circbyline .temp $temperature
    circbyline .options method=gear reltol=1e-6 noinit
    circbyline vdd vdd 0 dc $vdd pwl(0 0 1u $vdd)
    circbyline bref vdd iref_source i = 1u * (temper + 273.15) / 300.15 * min(max(v(vdd), 0) / $vdd, 1)
    circbyline rref vdd iref_source 50meg
    circbyline vref iref_source iref 0
    circbyline vcode code 0 0
    circbyline b5 d5 0 v = v(vdd) * (floor(v(code) / 32 + 1e-3) - 2 * floor(v(code) / 64 + 1e-3))
    circbyline b4 d4 0 v = v(vdd) * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
    circbyline b3 d3 0 v = v(vdd) * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
    circbyline b2 d2 0 v = v(vdd) * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
    circbyline b1 d1 0 v = v(vdd) * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
    circbyline b0 d0 0 v = v(vdd) * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))
    circbyline erange range 0 vdd 0 0
    circbyline xdac vdd 0 iref d5 d4 d3 d2 d1 d0 range 0 iout refn lecbiquad_dac
    if $pass = 1
      circbyline vout iout 0 0.25
    else
      * stand-in for the replica's IOUT diode
      circbyline vout iout diode 0
      circbyline xdiode diode diode 0 0 sg13_hv_nmos w=20u l=2u ng=2
    end
    circbyline .end

    if $pass = 1
      * IOUT TABLE
      * IOUT against (code + 1) Iu, with Iu = IREF/180 or IREF/18 of the IREF drawn
      echo range level_V IOUT_nA at codes 0 31 32 63, error_% at codes 0 31 32 63, min_step_Iu, IDD_uA at codes 0 63
      foreach range 0 1
        alter erange gain = $range
        let ratio = 180 - 162 * $range
        foreach level $levels
          alter vout dc = $level
          dc vcode 0 63 1
          if length(i(vout)) = 64
            let iu = i(vref)[0] / ratio
            let error = 100 * (i(vout) / ((v(code) + 1) * iu) - 1)
            let nano = floor(1e12 * i(vout) + 0.5) / 1000
            let percent = floor(100 * error + 0.5) / 100
            let step = vecmin(i(vout)[1,63] - i(vout)[0,62]) / iu
            let stepped = floor(1000 * step + 0.5) / 1000
            let supply = floor(-1e9 * i(vdd) + 0.5) / 1000
            let n0 = nano[0]
            let n31 = nano[31]
            let n32 = nano[32]
            let n63 = nano[63]
            let p0 = percent[0]
            let p31 = percent[31]
            let p32 = percent[32]
            let p63 = percent[63]
            let s0 = supply[0]
            let s63 = supply[63]
            echo $range $level $&n0 $&n31 $&n32 $&n63 $&p0 $&p31 $&p32 $&p63 $&stepped $&s0 $&s63
            let largest = vecmax(abs(error))
            if largest > $worst
              set worst = "$&largest"
            end
            if step < $smallest
              set smallest = "$&step"
            end
          else
            echo fail: $name RANGE=$range at $level V, the sweep did not complete
            let count = $failures + 1
            set failures = "$&count"
          end
        end
      end
      if $worst > 3
        echo fail: $name IOUT off (code + 1) Iu by $worst %
        let count = $failures + 1
        set failures = "$&count"
      end
      if $smallest <= 0
        echo fail: $name IOUT not monotonic
        let count = $failures + 1
        set failures = "$&count"
      end
    end

    if $pass = 2
      * POWER-UP
      * Code 0 of the low range from the supply ramp. BIAS rides up with VDD on the unit gates
      * and only IREF/18 pulls it down, so this is the DAC's slowest start.
      alter vdd dc = 0
      tran 50n 1m 0 500n
      let current = i(vout)
      let final = current[length(current) - 1]
      let rising = 0
      let falling = 0
      let low_edge = 0.99 * final
      let high_edge = 1.01 * final
      meas tran rising when current = low_edge cross = last
      meas tran falling when current = high_edge cross = last
      let settle = max(rising, falling)
      if settle <= 0 or final <= 0
        echo fail: $name IOUT did not settle after the supply ramp
        let count = $failures + 1
        set failures = "$&count"
      end
      let settle_us = floor(10 * settle * 1e6 + 0.5) / 10
      let final_na = floor(1e12 * final + 0.5) / 1000
      set settle_text = "$&settle_us"
      echo power-up at code 0, low range: IOUT $&final_na nA, within 1 % after $settle_text us
    end

    if $seed > 0
      * MSB STEP UNDER MISMATCH
      alter erange gain = 0
      foreach code 0 31 32 63
        alter vcode dc = $code
        op
        let current = i(vout)
        set current$code = "$&current"
      end
      let lsb = ($current63 - $current0) / 63
      let msb = ($current32 - $current31) / lsb
      if lsb <= 0
        echo fail: $name seed $seed has no full-scale current
        let count = $failures + 1
        set failures = "$&count"
      end
      let sum = $total + msb
      let sumsq = $squares + msb * msb
      set total = "$&sum"
      set squares = "$&sumsq"
    end

    remcirc
    let next = $pass + 1
    set pass = "$&next"
  end

  let mean = $total / $seeds
  let sigma = sqrt(($squares - $seeds * mean * mean) / ($seeds - 1))
  let low = mean - 3 * sigma
  let high = mean + 3 * sigma
  if low < 0.5 or high > 1.5
    echo fail: $name MSB step 3 sigma band outside 0.5 to 1.5 LSB
    let count = $failures + 1
    set failures = "$&count"
  end
  let mean_text = floor(1000 * mean + 0.5) / 1000
  let sigma_text = floor(1000 * sigma + 0.5) / 1000
  let low_text = floor(1000 * low + 0.5) / 1000
  let high_text = floor(1000 * high + 0.5) / 1000
  let margin_text = floor(1000 * min(low - 0.5, 1.5 - high) + 0.5) / 1000
  echo MSB step over $seeds seeds: mean $&mean_text LSB, sigma $&sigma_text LSB, 3 sigma band $&low_text to $&high_text LSB
  let worst_text = floor(100 * $worst + 0.5) / 100
  let smallest_text = floor(1000 * $smallest + 0.5) / 1000
  set summary = ( $summary "$name $&worst_text $&smallest_text $&mean_text $&sigma_text $&low_text $&high_text $&margin_text $settle_text" )
  let next = $index + 1
  set index = "$&next"
end

* SUMMARY
echo
echo corner worst_IOUT_error_% min_step_Iu MSB_mean_LSB MSB_sigma_LSB band_low band_high margin_LSB power-up_us
foreach line $summary
  echo $line
end
echo failures: $failures
.endc
.end
