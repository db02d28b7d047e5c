lecbiquad_dac block bench: run from the repository root with the kit .spiceinit; corner, supply, temperature and seeds are the CORNER lines
* CORNER
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2 seeds=0
.temp 27

.include build/netlist/lecbiquad_dac.spice
.csparam vdd={vdd}
.csparam seeds={seeds}

* SUPPLY AND PTAT REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
bref 0 iref_source i = 1u * (temper + 273.15) / 300.15
vref iref_source iref 0

* CODE AND RANGE
* Each bit is decoded from one swept source, so a single dc sweep covers all 64 codes.
vcode code 0 0
b5 d5 0 v = {vdd} * (floor(v(code) / 32 + 1e-3) - 2 * floor(v(code) / 64 + 1e-3))
b4 d4 0 v = {vdd} * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
b3 d3 0 v = {vdd} * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
b2 d2 0 v = {vdd} * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
b1 d1 0 v = {vdd} * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
b0 d0 0 v = {vdd} * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))
vrange range 0 0

* REPLICA DIODE STAND-IN
vout iout 0 0.25

xdac vdd vss iref d5 d4 d3 d2 d1 d0 range iout lecbiquad_dac

.control
set num_threads=1
set failures = 0

* IOUT TABLE
* IOUT is compared with (code + 1) Iu, Iu = IREF/18 or IREF/180 from the IREF actually drawn.
if seeds = 0
  echo "RANGE  VOUT  IOUT (nA) at codes 0 31 32 63  error (%) at codes 0 31 32 63  min step (Iu)  IDD (uA) at codes 0 63"
  foreach range 0 1
    if $range = 1
      alter vrange dc = $&vdd
      set ratio = 18
    else
      alter vrange dc = 0
      set ratio = 180
    end
    foreach level 0.25 0.6
      alter vout dc = $level
      dc vcode 0 63 1
      if length(i(vout)) = 64
        let iu = i(vref)[0] / $ratio
        let error = 100 * (i(vout) / ((v(code) + 1) * iu) - 1)
        let nano = floor(1e12 * i(vout) + 0.5) / 1000
        let percent = floor(100 * error + 0.5) / 100
        let smallest = floor(1000 * vecmin(i(vout)[1,63] - i(vout)[0,62]) / iu + 0.5) / 1000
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
        echo "$range  $level  $&n0 $&n31 $&n32 $&n63  $&p0 $&p31 $&p32 $&p63  $&smallest  $&s0 $&s63"
        let worst = vecmax(abs(error))
        if worst > 3
          echo "fail: RANGE=$range VOUT=$level IOUT off (code+1) Iu by $&worst %"
          let count = $failures + 1
          set failures = "$&count"
        end
        if smallest <= 0
          echo "fail: RANGE=$range VOUT=$level not monotonic"
          let count = $failures + 1
          set failures = "$&count"
        end
      else
        echo "fail: RANGE=$range VOUT=$level sweep did not complete"
        let count = $failures + 1
        set failures = "$&count"
      end
    end
  end
end

* MSB STEP UNDER MISMATCH
* Each seed re-reads the deck so that agauss draws again. Run it with a mos_*_mismatch section.
if seeds > 0
  echo "seed  step 31 to 32 (LSB)"
  set count = 0
  set total = 0
  set squares = 0
  set seed = 1
  repeat $&seeds
    setseed $seed
    mc_source
    alter vrange dc = 0
    alter vout dc = 0.25
    foreach code 0 31 32 63
      alter vcode dc = $code
      op
      let current = i(vout)
      set current$code = "$&current"
    end
    let lsb = ($current63 - $current0) / 63
    let msb = ($current32 - $current31) / lsb
    echo "$seed  $&msb"
    if lsb <= 0
      echo "fail: seed $seed has no full-scale current"
      let number = $failures + 1
      set failures = "$&number"
    end
    let sum = $total + msb
    let sumsq = $squares + msb * msb
    let next = $seed + 1
    let number = $count + 1
    set total = "$&sum"
    set squares = "$&sumsq"
    set seed = "$&next"
    set count = "$&number"
  end
  let mean = $total / $count
  let sigma = sqrt(($squares - $count * mean * mean) / ($count - 1))
  let low = mean - 3 * sigma
  let high = mean + 3 * sigma
  echo "MSB step over $count seeds: mean $&mean LSB, sigma $&sigma LSB, 3 sigma range $&low to $&high LSB"
  if low < 0.5 or high > 1.5
    echo "fail: MSB step 3 sigma range outside 0.5 to 1.5 LSB"
    let number = $failures + 1
    set failures = "$&number"
  end
end

echo "failures: $failures"
.endc
.end
