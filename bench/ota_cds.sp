* ota_cds.sp: CDS amplifier OTA gain, loop margins and hold leakage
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
* The options stay in the netlist, as reset drops those set in .control. The
* operating points of the hold states need gmin stepping from the start and
* more than the default 100 iterations at some corners.
.option method=gear itl1=1000 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- holding paths
set holds = ( csp csn ccm cap can isp isn icm lap rap lbp rbp lan ran lbn rbn fd cq cqb )
set nodes = ( xcds.sump xcds.sumn xcds.x_ota.cmfb xcds.ap xcds.an xint.sum_p xint.sum_n xint.x1.cmfb xint.la_p xint.ra_p xint.lb_p xint.rb_p xint.la_n xint.ra_n xint.lb_n xint.rb_n xpixel.fd cq cqb )
set refs  = ( cdsp cdsn cds_cm 0 0 intp intn int_cm 0 0 0 0 0 0 0 0 0 0 0 )
set fixed = ( 0 0 0 1 1 0 0 0 1 1 1 1 1 1 1 1 1 1 1 )

* ---------------------------------------------------------------- states
* autozero, transfer, and hold with the integrator sampling (p1) and not (p2),
* each read 100 ns into its clock phase.
set states = ( az transfer hold_cs hold_free )
let read_times = vector(4)
let read_times[0] = read_az
let read_times[1] = read_transfer
let read_times[2] = read_p1
let read_times[3] = read_p2
set levels = ( 0 0.5 1 )
set level_names = ( zero half full )

foreach level 1 2 3
  alterparam signal = $levels[$level]
  reset
  tran 10n 30u
  set tranplot = $curplot

  foreach state 1 2 3 4
    setplot $tranplot
    set name = {$states[$state]}_{$level_names[$level]}
    let at = read_times[$state - 1]
    let supply = v(vdd)[length(v(vdd)) - 1]

* settled offsets of every held node from the node that drives it
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
      if $fixed[$k] = 1
        let offset = - v({$nodes[$k]})
      else
        let offset = v({$refs[$k]}) - v({$nodes[$k]})
      end
      meas tran held find offset at=$&at
      alter v.xh_{$holds[$k]}.vhold dc = $&held
    end

* control levels of the state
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
      alter vc1 dc = $&supply
      alter vp1 dc = $&supply
      alter vp1d dc = $&supply
    end
    if $state = 4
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
    let op_out = (v(cdsp) - v(cdsn)) * 1e3
    echo "state {$name}"
    echo "op_cm_error_mv = $&op_cm_error"
    echo "op_out_mv = $&op_out"

* dc leakage out of the summing nodes and input plates, which their holding
* paths supply in the hold states, from the operating point above. Through
* 1 mOhm a current is resolved to about 0.11 pA, the rounding of a node voltage
* of 0.8 V over the path, which is 7 uV of droop over 256 us on Cf. The
* currents include ngspice's gmin of 1 pS across every junction, about 1 pA at
* an input plate. A second operating point with 1 kOhm paths, for a finer
* current, converged at ss_cold to a state that no dc path could give.
    if $state ge 3
      let isp = i(v.xh_csp.vhold)
      let isn = i(v.xh_csn.vhold)
      let iap = i(v.xh_cap.vhold)
      let ian = i(v.xh_can.vhold)
      echo "isp $&isp isn $&isn iap $&iap ian $&ian" > leak_{$name}.txt
      echo "leak {$name}: isp $&isp isn $&isn iap $&iap ian $&ian"
    end

* differential: current into the summing nodes, then into the outputs
    alter iinj_sp acmag = 1
    alter iinj_sn acmag = 1
    alter iinj_sn acphase = 180
    ac dec 20 10 2g
    set ac1 = $curplot
    alter iinj_sp acmag = 0
    alter iinj_sn acmag = 0
    alter iinj_op acmag = 1
    alter iinj_on acmag = 1
    alter iinj_on acphase = 180
    ac dec 20 10 2g
    set ac2 = $curplot
    alter iinj_op acmag = 0
    alter iinj_on acmag = 0

* common mode: current into the CMFB node, then half into each output
    alter iinj_cm acmag = 1
    ac dec 20 10 2g
    set ac3 = $curplot
    alter iinj_cm acmag = 0
    alter iinj_op acmag = 0.5
    alter iinj_on acmag = 0.5
    alter iinj_on acphase = 0
    ac dec 20 10 2g
    set ac4 = $curplot
    alter iinj_op acmag = 0
    alter iinj_on acmag = 0

    let s1 = {$ac1}.v(xcds.sump) - {$ac1}.v(xcds.sumn)
    let o1 = {$ac1}.v(cdsp) - {$ac1}.v(cdsn)
    let s2 = {$ac2}.v(xcds.sump) - {$ac2}.v(xcds.sumn)
    let o2 = {$ac2}.v(cdsp) - {$ac2}.v(cdsn)
    let s3 = {$ac3}.v(xcds.x_ota.cmfb)
    let o3 = ({$ac3}.v(cdsp) + {$ac3}.v(cdsn)) / 2
    let s4 = {$ac4}.v(xcds.x_ota.cmfb)
    let o4 = ({$ac4}.v(cdsp) + {$ac4}.v(cdsn)) / 2
    wrdata loop_{$name}.txt s1 o1 s2 o2 s3 o3 s4 o4
    destroy $ac1 $ac2 $ac3 $ac4

    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
      alter r.xh_{$holds[$k]}.rhold = 1e13
      alter l.xh_{$holds[$k]}.lhold = 1n
    end
  end
  destroy $tranplot
end
rusage all
.endc
.end
