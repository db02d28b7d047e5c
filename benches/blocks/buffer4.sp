lecbiquad4 output buffer block bench
* Run from the repository root after building build/netlist/lecbiquad4_buffer.spice:
* ngspice -b benches/blocks/buffer4.sp

.control
set num_threads=1
setcs kit = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"
osdi $kit/osdi/psp103.osdi
osdi $kit/osdi/psp103_nqs.osdi
shell mkdir -p build/blocks

* CORNERS
* Input levels are estimates of section b's B node over corners and codes.
set corners = ( tt ss ff )
set names = ( tt slow_cold fast_hot )
set supplies = ( 1.2 1.08 1.32 )
set temperatures = ( 27 0 70 )
set levels = ( 0.12 0.3 0.45 )
set units = ( 5.56e-9 55.6e-9 )
set codes = ( 0 63 )
set failures = 0

let cix = 1
foreach corner $corners
  set vdd = $supplies[$&cix]
  set temperature = $temperatures[$&cix]

  * circbyline lowers the case of every line, so the kit paths go through a file
  echo .lib "$kit/models/cornerMOSlv.lib" mos_$corner > build/blocks/buffer4_models.inc
  echo .lib "$kit/models/cornerMOShv.lib" mos_$corner >> build/blocks/buffer4_models.inc

  * BENCH CIRCUIT
  * Both buffers hang on one copy of the replica's IOUT diode and are driven in antiphase. The
  * idle bank's input sits at VDD, as the section before it holds it.
  circbyline buffer4, $corner
  circbyline .include build/blocks/buffer4_models.inc
  circbyline .include build/netlist/lecbiquad4_buffer.spice
  circbyline .temp $temperature
  circbyline .options method=gear reltol=1e-4
  circbyline vddp vddp 0 $vdd
  circbyline vddn vddn 0 $vdd
  circbyline iout 0 vbn 1e-9
  circbyline xdiode vbn vbn 0 0 sg13_hv_nmos w=20u l=2u ng=2
  circbyline vinlp inlp 0 dc 0 ac 0
  circbyline vinhp inhp 0 dc 0 ac 0
  circbyline vinln inln 0 dc 0 ac 0 180
  circbyline vinhn inhn 0 dc 0 ac 0 180
  circbyline xbufferp vddp 0 inlp inhp outp vbn lecbiquad4_buffer
  circbyline xbuffern vddn 0 inln inhn outn vbn lecbiquad4_buffer
  circbyline cloadp outp 0 1p
  circbyline cloadn outn 0 1p
  circbyline .end

  set name = $names[$&cix]
  echo
  echo CORNER $name: $corner, VDD $vdd V, $temperature C
  echo range code IOUT_nA in_V OUT_mV source_VSD_mV source_4UT_mV source_sat_mV follower_4UT_mV gain_dB f3dB/fc Isource/IOUT Ibias/IOUT Ibuffer_uA
  let ptat = ($temperature + 273.15) / 300.15
  let ut = 8.617333e-5 * ($temperature + 273.15)

  foreach range 0 1
    let rix = $range + 1
    let unit = $units[$&rix] * ptat
    foreach code $codes
      let current = unit * ($code + 1)
      * The filter holds its cutoff over temperature, so fc takes no PTAT factor here.
      let fc = ($code + 1) / 64 * 23e6 * (0.1 + 0.9 * $range)
      alter iout dc = current
      foreach level $levels
        let low = (1 - $range) * $level + $range * $vdd
        let high = $range * $level + (1 - $range) * $vdd
        alter vinlp dc = low
        alter vinln dc = low
        alter vinhp dc = high
        alter vinhn dc = high

        * DC
        * An operating point that fails makes no plot of its own or leaves NaN in the one it made
        set before = "$curplot"
        op
        strcmp fresh "$curplot" "$before"
        let valid = 0
        if $fresh ne 0
          let valid = (v(outp) gt 0) * (v(outp) lt $vdd)
        end
        if valid
          let bias = abs(@n.xbufferp.xmd.nsg13_lv_pmos[ids])
          let saturation = abs(@n.xbufferp.xmd.nsg13_lv_pmos[vdss])
          let supply = -i(vddp)
          let vsd = $vdd - v(outp)
          let iout_na = floor(current * 1e10 + 0.5) / 10
          let out_mv = floor(v(outp) * 1000 + 0.5)
          let vsd_mv = floor(vsd * 1000 + 0.5)
          let margin_mv = floor((vsd - 4 * ut) * 1000 + 0.5)
          let saturation_mv = floor((vsd - saturation) * 1000 + 0.5)
          let follower_mv = floor((v(outp) - 4 * ut) * 1000 + 0.5)
          let source_ratio = floor((supply - bias) / current * 100 + 0.5) / 100
          let bias_ratio = floor(bias / current * 100 + 0.5) / 100
          let buffer_ua = floor(supply * 1e8 + 0.5) / 100
          set dcfigures = ( $&iout_na $level $&out_mv $&vsd_mv $&margin_mv $&saturation_mv $&follower_mv )
          set currents = ( $&source_ratio $&bias_ratio $&buffer_ua )

          * GAIN AND BANDWIDTH
          alter vinlp acmag = 1 - $range
          alter vinln acmag = 1 - $range
          alter vinhp acmag = $range
          alter vinhn acmag = $range
          set before = "$curplot"
          ac dec 20 1 1e10
          strcmp fresh "$curplot" "$before"
          let f3db = 0
          if $fresh ne 0
            let response = db(v(outp))
            let gain = response[0]
            let target = gain - 3.0103
            * a failed meas leaves the zero above
            meas ac f3db when response = $&target fall = 1
          end
          alter vinlp acmag = 0
          alter vinln acmag = 0
          alter vinhp acmag = 0
          alter vinhn acmag = 0
          if f3db gt 0
            let gain_db = floor(gain * 1000 + 0.5) / 1000
            let f3db_ratio = floor(f3db / fc * 100 + 0.5) / 100
            echo $range $code $dcfigures $&gain_db $&f3db_ratio $currents
          else
            echo buffer4: ac failed at $name, range $range, code $code, input $level V
            let count = $failures + 1
            set failures = "$&count"
          end
        else
          echo buffer4: operating point failed at $name, range $range, code $code, input $level V
          let count = $failures + 1
          set failures = "$&count"
        end
      end
    end
  end

  remcirc
  let cix = cix + 1
end

if $failures > 0
  echo buffer4: $failures analyses failed
  quit 1
end
.endc
.end
