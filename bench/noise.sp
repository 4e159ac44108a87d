* noise.sp: .noise of the CDS and integrator capacitor voltages in their states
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

* ---------------------------------------------------------------- frozen voltages
* Bench-only behavioural sources, which are noiseless in .noise, form the
* differential voltages that each opening switch freezes. At az release the
* held output takes r vCin - vCf, at sin release -r vCin, with vCin across Cin
* (ap to sump) and vCf across Cf (sump to bp). The integrator moves Cs times
* the mean voltage across its two Cs units at the end of p1, less that at the
* end of p2. r = Cin/Cf, which are the same MIM units.
.param cds_ratio = 1
.csparam cds_ratio = {cds_ratio}
bfrozen_az   frozen_az   0  V = {cds_ratio} * (v(xcds.ap, xcds.sump) - v(xcds.an, xcds.sumn))
+                                 - (v(xcds.sump, xcds.bp) - v(xcds.sumn, xcds.bn))
bfrozen_cin  frozen_cin  0  V = v(xcds.ap, xcds.sump) - v(xcds.an, xcds.sumn)
bfrozen_cs   frozen_cs   0  V = (v(xint.la_p, xint.ra_p) + v(xint.lb_p, xint.rb_p)
+                                 - v(xint.la_n, xint.ra_n) - v(xint.lb_n, xint.rb_n)) / 2

.control
set num_threads=1
* The operating points of the held states can need more than the default 100
* iterations, and .noise takes its own.
option method=gear itl1=1000 noopiter

* ---------------------------------------------------------------- holding paths
set holds = ( csp csn ccm cap can isp isn icm lap rap lbp rbp lan ran lbn rbn fd cq cqb )
set nodes = ( xcds.sump xcds.sumn xcds.x_ota.cmfb xcds.ap xcds.an xint.sum_p xint.sum_n xint.x1.cmfb xint.la_p xint.ra_p xint.lb_p xint.rb_p xint.la_n xint.ra_n xint.lb_n xint.rb_n xpixel.fd cq cqb )
set refs  = ( cdsp cdsn cds_cm 0 0 intp intn int_cm 0 0 0 0 0 0 0 0 0 0 0 )
set fixed = ( 0 0 0 1 1 0 0 0 1 1 1 1 1 1 1 1 1 1 1 )

* ---------------------------------------------------------------- states
set states  = ( az transfer p1 p2 )
set outputs = ( frozen_az frozen_cin frozen_cs frozen_cs )
let read_times = vector(4)
let read_times[0] = read_az
let read_times[1] = read_transfer
let read_times[2] = read_p1
let read_times[3] = read_p2

echo "noise_ratio $&cds_ratio"
tran 10n $&run_end
set tranplot = $curplot

foreach state 1 2 3 4
  setplot $tranplot
  set name = $states[$state]
  let at = read_times[$state - 1]
  let supply = v(vdd)[length(v(vdd)) - 1]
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
  let op_int_cm_error = ((v(intp) + v(intn)) / 2 - v(vcm)) * 1e3
  echo "state {$name}"
  echo "op_cm_error_mv = $&op_cm_error"
  echo "op_int_cm_error_mv = $&op_int_cm_error"

* Every device's integrated noise, 1 Hz to 10 GHz, goes to a file of its own,
* because the log's "name = value" lines are read as figures.
  noise v({$outputs[$state]}) vnoise_in dec 20 1 10g 1
  print all > noise_{$name}.txt

  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    alter r.xh_{$holds[$k]}.rhold = 1e13
    alter l.xh_{$holds[$k]}.lhold = 1n
  end
end
echo "noise_done"
rusage all
.endc
.end
