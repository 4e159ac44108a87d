* int_loop.sp: integrator OTA gain in its own p1 and p2 loops
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include design/bias.spice
.include design/integrator.spice
.include design/comparator.spice
.include design/fbdac.spice
.param vdd=1.8

* ---------------------------------------------------------------- bias
xbias   ibias vbl vbn vbp vcn vcp vdd 0 bias

* ---------------------------------------------------------------- input
* The held CDS output at zero signal: its OTA's closed-loop output resistance
* and its Cf.
vvinp   vinp_source 0  0.8
vvinn   vinn_source 0  0.8
rinp    vinp_source vinp 20k
rinn    vinn_source vinn 20k
cinp    vinp 0 4p
cinn    vinn 0 4p

* ---------------------------------------------------------------- controls
* Each phase source's dc level equals its level at the start of the transient,
* and .control sets it for the operating point of the phase under test.
.subckt phase in out outb vdd
xa in   0 0 vdd vdd outb sky130_fd_sc_hd__inv_2
xb outb 0 0 vdd vdd out  sky130_fd_sc_hd__inv_2
.ends
vp1   p1s  0 dc 0 pulse(0 {vdd} 5n   0.3n 0.3n 113n 250n)
vp1d  p1ds 0 dc 0 pulse(0 {vdd} 5n   0.3n 0.3n 115n 250n)
vp2   p2s  0 dc 0 pulse(0 {vdd} 131n 0.3n 0.3n 112n 250n)
vp2d  p2ds 0 dc 0 pulse(0 {vdd} 131n 0.3n 0.3n 114n 250n)
vc1   c1s  0 dc {vdd} pulse({vdd} 0 118n 0.3n 0.3n 136.4n 250n)
vc2   c2s  0 dc 0 pulse(0 {vdd} 131n 0.3n 0.3n 112n 250n)
vrst  rsts 0 dc {vdd} pwl(0 {vdd} 10.25u {vdd} 10.2503u 0)
vq    qs   0 dc 0
vhalf halfs 0 dc 0
xp1   p1s   p1   p1b   vdd phase
xp1d  p1ds  p1d  p1db  vdd phase
xp2   p2s   p2   p2b   vdd phase
xp2d  p2ds  p2d  p2db  vdd phase
xc1   c1s   c1   c1b   vdd phase
xc2   c2s   c2   c2b   vdd phase
xrst  rsts  rst  rstb  vdd phase
xq    qs    q    qb    vdd phase
xhalf halfs half halfb vdd phase

* ---------------------------------------------------------------- integrator and its neighbours
* The integrator's CMFB phases are swapped, as in the column.
xint  vinp vinn dacap dacan dacbp dacbn intp intn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb
+     vcm c2 c2b c1 c1b vbn vbp vcn vcp vdd 0 integrator
xcmp  intp intn p1 cq cqb vdd 0 comparator
xdac  q qb half vrefp vrefn vcm dacap dacan dacbp dacbn vdd 0 fbdac

* ---------------------------------------------------------------- holding paths
* Open during the transient (10 TOhm behind 1 nH). For the operating point
* each floating node is tied through 1 mOhm and 10 TH to its settled offset
* from the node that drives it, so the dc loops stay closed. 10 TH leaves a
* 1 pF node free above 1 Hz.
bhold_cm  out_cm 0  V = (v(intp) + v(intn)) / 2
vhold_sp  intp      hold_sp  dc 0
vhold_sn  intn      hold_sn  dc 0
vhold_cm  out_cm    hold_cm  dc 0
rhold_sp  hold_sp   hold_sp1 1e13
rhold_sn  hold_sn   hold_sn1 1e13
rhold_cm  hold_cm   hold_cm1 1e13
lhold_sp  hold_sp1  xint.sum_p 1n
lhold_sn  hold_sn1  xint.sum_n 1n
lhold_cm  hold_cm1  xint.x1.cmfb 1n

* ---------------------------------------------------------------- injections
iinj_sp  0 xint.sum_p   dc 0 ac 0
iinj_sn  0 xint.sum_n   dc 0 ac 0
iinj_op  0 intp         dc 0 ac 0
iinj_on  0 intn         dc 0 ac 0
iinj_cm  0 xint.x1.cmfb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set num_threads=1

* ---------------------------------------------------------------- states
* The integrator holds u near 0, and each phase is read 100 ns into it.
set names = ( p1 p2 )
set times = ( 10.355u 10.480u )

tran 2n 10.6u
set tranplot = $curplot

foreach state 1 2
  set name = $names[$state]
  set at = $times[$state]
  setplot $tranplot
  let offset_sp = v(intp) - v(xint.sum_p)
  let offset_sn = v(intn) - v(xint.sum_n)
  let offset_cm = (v(intp) + v(intn)) / 2 - v(xint.x1.cmfb)
  meas tran op_sp find offset_sp at=$at
  meas tran op_sn find offset_sn at=$at
  meas tran op_cm find offset_cm at=$at
  let tran_cm = (v(intp) + v(intn)) / 2 - v(vcm)
  meas tran tran_cm_error find tran_cm at=$at
  let supply = v(vdd)[length(v(vdd)) - 1]

* phase levels of the state, with c1 high in p1 and c2 in p2, so the
* OTA's refresh capacitors are across its outputs in p1
  if $state = 1
    alter vp1 dc = $&supply
    alter vp1d dc = $&supply
    alter vc1 dc = $&supply
    alter vp2 dc = 0
    alter vp2d dc = 0
    alter vc2 dc = 0
  else
    alter vp1 dc = 0
    alter vp1d dc = 0
    alter vc1 dc = 0
    alter vp2 dc = $&supply
    alter vp2d dc = $&supply
    alter vc2 dc = $&supply
  end
  alter vrst dc = 0
  alter vhold_sp dc = $&op_sp
  alter vhold_sn dc = $&op_sn
  alter vhold_cm dc = $&op_cm
  alter rhold_sp = 1m
  alter rhold_sn = 1m
  alter rhold_cm = 1m
  alter lhold_sp = 1e13
  alter lhold_sn = 1e13
  alter lhold_cm = 1e13
  op
  let op_cm_error = ((v(intp) + v(intn)) / 2 - v(vcm)) * 1e3
  let op_out = (v(intp) - v(intn)) * 1e3
  echo "state {$name}"
  echo "op_cm_error_mv = $&op_cm_error"
  echo "op_out_mv = $&op_out"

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

* common mode: current into the CMFB node, then into both outputs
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

  let s1 = {$ac1}.v(xint.sum_p) - {$ac1}.v(xint.sum_n)
  let o1 = {$ac1}.v(intp) - {$ac1}.v(intn)
  let s2 = {$ac2}.v(xint.sum_p) - {$ac2}.v(xint.sum_n)
  let o2 = {$ac2}.v(intp) - {$ac2}.v(intn)
  let s3 = {$ac3}.v(xint.x1.cmfb)
  let o3 = ({$ac3}.v(intp) + {$ac3}.v(intn)) / 2
  let s4 = {$ac4}.v(xint.x1.cmfb)
  let o4 = ({$ac4}.v(intp) + {$ac4}.v(intn)) / 2
  let frequency = {$ac1}.frequency
  wrdata loop_{$name}.txt s1 o1 s2 o2 s3 o3 s4 o4

  destroy $ac1 $ac2 $ac3 $ac4
  alter rhold_sp = 1e13
  alter rhold_sn = 1e13
  alter rhold_cm = 1e13
  alter lhold_sp = 1n
  alter lhold_sn = 1n
  alter lhold_cm = 1n
end
destroy $tranplot
rusage all
.endc
.end
