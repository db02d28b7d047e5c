Replica and output buffer block bench
* Run from the repository root after `make netlist`: ngspice -b benches/blocks/replica_buffer.sp

.control
set num_threads=1
setcs kit = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"
osdi $kit/osdi/psp103.osdi
osdi $kit/osdi/psp103_nqs.osdi
shell mkdir -p build/blocks

* CORNERS
* Input levels are the core's B node at codes 0 and 63 of each range, from an operating point of
* the whole filter at each corner (core of 533e93d, DAC unit 2 x 30 um, input at 0.25 V). The
* core's M0 is held at the VSD that this level leaves it.
set corners = ( tt ss ff )
set names = ( tt slow_cold fast_hot )
set supplies = ( 1.2 1.08 1.32 )
set temperatures = ( 27 0 70 )
set levelsl0 = ( 0.6148 0.8147 0.3808 )
set levelsl63 = ( 0.7574 0.9384 0.5298 )
set levelsh0 = ( 0.6403 0.8257 0.4280 )
set levelsh63 = ( 0.7824 0.9488 0.5774 )
set units = ( 5.56e-9 55.6e-9 )
set codes = ( 0 63 )
set summary = ( )
let load = 1e-12

let cix = 1
foreach corner $corners
  set vdd = $supplies[$&cix]
  set temperature = $temperatures[$&cix]

  * circbyline lowers the case of every line, so the kit paths go through a file; quotes keep
  * the case of the path in a control line
  echo .lib "$kit/models/cornerMOSlv.lib" mos_$corner > build/blocks/replica_buffer_models.inc
  echo .lib "$kit/models/cornerMOShv.lib" mos_$corner >> build/blocks/replica_buffer_models.inc
  echo .include "$kit/models/diodes.lib" >> build/blocks/replica_buffer_models.inc

  * BENCH CIRCUIT
  * The N-side buffer is driven in antiphase, as in the filter, so the sinks' gate line IOUT carries no signal.
  circbyline replica and buffer, $corner
  circbyline .include build/blocks/replica_buffer_models.inc
  circbyline .include build/netlist/lecbiquad_replica.spice
  circbyline .include build/netlist/lecbiquad_buffer.spice
  circbyline .temp $temperature
  circbyline .param supply=$vdd
  circbyline .options method=gear reltol=1e-4
  circbyline vddr vddr 0 $vdd
  circbyline vddp vddp 0 $vdd
  circbyline vddn vddn 0 $vdd
  circbyline vddc vddc 0 $vdd
  circbyline vrange range 0 0
  circbyline iout 0 iout 1e-9
  circbyline xreplica vddr 0 iout range vbl vbh lecbiquad_replica
  circbyline vinlp inlp 0 dc 0 ac 0
  circbyline vinhp inhp 0 dc 0 ac 0
  circbyline vinln inln 0 dc 0 ac 0 180
  circbyline vinhn inhn 0 dc 0 ac 0 180
  circbyline xbufferp vddp 0 inlp inhp outp iout lecbiquad_buffer
  circbyline xbuffern vddn 0 inln inhn outn iout lecbiquad_buffer
  circbyline cloadp outp 0 1p
  circbyline cloadn outn 0 1p
  circbyline iprobep 0 outp dc 0 ac 0
  circbyline iproben 0 outn dc 0 ac 0 180
  * One sink unit copied at the OUT voltage: @ syntax cannot reach the vector instance xms[0].
  circbyline esink sinkdrain 0 outp 0 1
  circbyline xsink sinkdrain iout 0 0 sg13_hv_nmos w=20u l=2u ng=2
  * core M0 of each bank, drain at the B level
  circbyline vcoreh dcoreh 0 0
  circbyline vcorel dcorel 0 0
  circbyline xcoreh dcoreh vbh vddc vddc sg13_lv_pmos w=200u l=0.5u ng=20
  circbyline xcorel dcorel vbl vddc vddc sg13_lv_pmos w=20u l=0.5u ng=2
  circbyline .end

  set name = $names[$&cix]
  echo
  echo CORNER $name: $corner, VDD $vdd V, $temperature C
  echo range code IOUT_nA in_V OUT_mV gate_mV sink_margin_mV Ibuffer_nA Ireplica_nA M0copy/IOUT-1_% gain_dB f3dB/fc pole/fc Cout_fF core_VSD_mV core_M0/IOUT-1_%
  set errors = ""
  let ptat = ($temperature + 273.15) / 300.15

  foreach range 0 1
    let rix = $range + 1
    let unit = $units[$&rix] * ptat
    alter vrange dc = $range * $vdd
    foreach code $codes
      let current = unit * ($code + 1)
      let fc = current / 3.56e-6 * 24e6
      if $range = 1
        if $code = 0
          set level = $levelsh0[$&cix]
        else
          set level = $levelsh63[$&cix]
        end
      else
        if $code = 0
          set level = $levelsl0[$&cix]
        else
          set level = $levelsl63[$&cix]
        end
      end
      alter iout dc = current
      alter vinlp dc = (1 - $range) * $level
      alter vinln dc = (1 - $range) * $level
      alter vinhp dc = $range * $level
      alter vinhn dc = $range * $level
      alter vcoreh dc = $range * $level
      alter vcorel dc = (1 - $range) * $level

      * DC
      op
      let gm = $range * @n.xbufferp.xmfh.nsg13_lv_nmos[gm] + (1 - $range) * @n.xbufferp.xmfl.nsg13_lv_nmos[gm]
      let replica = $range * @n.xreplica.xm0h.nsg13_lv_pmos[ids] + (1 - $range) * @n.xreplica.xm0l.nsg13_lv_pmos[ids]
      let iout_na = floor(current * 1e10 + 0.5) / 10
      let out_mv = floor(v(outp) * 1000 + 0.5)
      let gate_mv = floor(v(iout) * 1000 + 0.5)
      let margin_mv = floor((v(outp) - @n.xsink.nsg13_hv_nmos[vdss]) * 1000 + 0.5)
      let buffer_na = floor(-i(vddp) * 1e10 + 0.5) / 10
      let mirror_error = floor(1000 * (replica / current - 1) + 0.5) / 10
      let replica_na = floor(-i(vddr) * 1e10 + 0.5) / 10
      let core = $range * i(vcoreh) + (1 - $range) * i(vcorel)
      let copy_error = floor(1000 * (core / current - 1) + 0.5) / 10
      let vsd_mv = floor(($vdd - $level) * 1000 + 0.5)
      set gmvalue = $&gm
      set dcfigures = ( $&iout_na $level $&out_mv $&gate_mv $&margin_mv $&buffer_na $&replica_na $&mirror_error )
      set errorfigures = ( $&vsd_mv $&copy_error )
      set errors = "$errors $&copy_error"

      * GAIN AND BANDWIDTH
      alter vinlp acmag = 1 - $range
      alter vinln acmag = 1 - $range
      alter vinhp acmag = $range
      alter vinhn acmag = $range
      ac dec 20 1 1e10
      let f3db = 0
      let response = db(v(outp))
      let gain = response[0]
      let target = gain - 3.0103
      * a failed meas leaves the zero above
      meas ac f3db when response = $&target fall = 1
      let gain_db = floor(gain * 1000 + 0.5) / 1000
      let f3db_ratio = floor(f3db / fc * 100 + 0.5) / 100
      set acfigures = ( $&gain_db $&f3db_ratio )
      alter vinlp acmag = 0
      alter vinln acmag = 0
      alter vinhp acmag = 0
      alter vinhn acmag = 0

      * OUTPUT CAPACITANCE
      alter iprobep acmag = 1
      alter iproben acmag = 1
      let probe = fc
      ac lin 1 $&probe $&probe
      let cout = imag(1 / v(outp)) / (2 * pi * fc) - load
      let pole_ratio = floor($gmvalue / (2 * pi * (load + cout)) / fc * 100 + 0.5) / 100
      let cout_ff = floor(cout * 1e15 + 0.5)
      alter iprobep acmag = 0
      alter iproben acmag = 0

      echo $range $code $dcfigures $acfigures $&pole_ratio $&cout_ff $errorfigures
    end
  end
  set summary = ( $summary "$name $errors" )

  remcirc
  let cix = cix + 1
end

* COPY ERROR
* The core's M0 current against IOUT, at the VSD that the core leaves M0
echo
echo corner low_code0_% low_code63_% high_code0_% high_code63_%
foreach line $summary
  echo $line
end
.endc
.end
