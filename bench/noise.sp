* noise.sp: .noise of the CDS amplifier, line and integrator in their states
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/cds_amp.spice
.include design/integrator.spice
.include design/comparator.spice
.include design/fbdac.spice
.include design/csload.spice
.include design/bias.spice
.include bench/cds_rig.spice
.param vdd=1.8

* The input source of .noise, which no figure uses.
vnoise_in  noise_in  0  dc 0 ac 1
rnoise_in  noise_in  0  1k

.control
set num_threads=1
option method=gear

* ---------------------------------------------------------------- holding paths
set holds = ( csp csn ccm cap can isp isn icm lap rap lbp rbp lan ran lbn rbn fd cq cqb )
set nodes = ( xcds.sump xcds.sumn xcds.x_ota.cmfb xcds.ap xcds.an xint.sum_p xint.sum_n xint.x1.cmfb xint.la_p xint.ra_p xint.lb_p xint.rb_p xint.la_n xint.ra_n xint.lb_n xint.rb_n xpixel.fd cq cqb )
set refs  = ( cdsp cdsn cds_cm 0 0 intp intn int_cm 0 0 0 0 0 0 0 0 0 0 0 )
set fixed = ( 0 0 0 1 1 0 0 0 1 1 1 1 1 1 1 1 1 1 1 )

* ---------------------------------------------------------------- states
* autozero for the OTA noise frozen at az release, transfer for that frozen at
* sin release and for the line, and integrator p2 for the integrator.
set states = ( az transfer hold_free )
set times  = ( 11.1u 12.85u 13.725u )

tran 10n 14u
set tranplot = $curplot

foreach state 1 2 3
  setplot $tranplot
  set name = $states[$state]
  set at = $times[$state]
  let supply = v(vdd)[length(v(vdd)) - 1]
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    if $fixed[$k] = 1
      let offset = - v({$nodes[$k]})
    else
      let offset = v({$refs[$k]}) - v({$nodes[$k]})
    end
    meas tran held find offset at=$at
    alter v.xh_{$holds[$k]}.vhold dc = $&held
  end

  alter vrowrst dc = 0
  alter vrowtx dc = 0
  alter vq dc = 0
  alter vhalf dc = 0
  alter vaz dc = 0
  alter vsin dc = 0
  alter vrst dc = 0
  alter vc1 dc = 0
  alter vc2 dc = 0
  alter vp1 dc = 0
  alter vp1d dc = 0
  alter vp2 dc = 0
  alter vp2d dc = 0
  if $state = 1
    alter vaz dc = $&supply
    alter vsin dc = $&supply
    alter vrst dc = $&supply
    alter vc1 dc = $&supply
  end
  if $state = 2
    alter vsin dc = $&supply
    alter vrst dc = $&supply
    alter vc1 dc = $&supply
  end
  if $state = 3
    alter vc2 dc = $&supply
    alter vp2 dc = $&supply
    alter vp2d dc = $&supply
  end
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    alter l.xh_{$holds[$k]}.lhold = 1e13
    alter r.xh_{$holds[$k]}.rhold = 1m
  end

  op
  let op_cm_error = ((v(cdsp) + v(cdsn)) / 2 - v(vcm)) * 1e3
  echo "state {$name}"
  echo "op_cm_error_mv = $&op_cm_error"

* Each .noise prints every device's integrated noise, from 1 Hz to 10 GHz, under
* a section line that the post-processing reads. The CDS states are read at the
* summing nodes, whose level Cf and Cin keep when az and sin open.
  if $state = 1
    echo "noise_section az"
    noise v(xcds.sump,xcds.sumn) vnoise_in dec 20 1 10g 1
    print all
  end
  if $state = 2
    echo "noise_section transfer"
    noise v(xcds.sump,xcds.sumn) vnoise_in dec 20 1 10g 1
    print all
    echo "noise_section line"
    noise v(pix) vnoise_in dec 20 1 10g 1
    print all
  end
  if $state = 3
    echo "noise_section integrator"
    noise v(intp,intn) vnoise_in dec 20 1 10g 1
    print all
  end
  echo "noise_section end"

  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    alter r.xh_{$holds[$k]}.rhold = 1e13
    alter l.xh_{$holds[$k]}.lhold = 1n
  end
end
.endc
.end
