* bias.sp: bias levels, supply current and start-up with two OTA loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/csload.spice
.include design/bias.spice
.include design/ota.spice
.param vdd=1.8

* ---------------------------------------------------------------- supply and reference
vddb    vddb 0    dc {vdd} pwl(0 0 5u {vdd})
vddo    vddo 0    dc {vdd} pwl(0 0 5u {vdd})
iref    ibias 0   1u
rref    ibias 0   100meg
xdut    ibias vbl vbn vbp vcn vcp vddb 0 bias

* ---------------------------------------------------------------- column line load
* The pixel follower is stood in for by a source at the dark level.
vpix    pixs 0    dc {vdd - 0.7} pwl(0 0 5u {vdd - 0.7})
rpix    pixs pix  1k
xload   pix  vbl  0 csload

* ---------------------------------------------------------------- clocks
.subckt clkinv in out vdd
xn out in 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3  nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18
.ends

vk1     k1s  0    dc 0 pulse(0 {vdd} 2n   0.5n 0.5n 113n 250n)
vk2     k2s  0    dc 0 pulse(0 {vdd} 127n 0.5n 0.5n 113n 250n)
rk1     k1s  k1   1k
rk2     k2s  k2   1k
xk1a    k1   c1b  vddo clkinv
xk1b    c1b  c1   vddo clkinv
xk2a    k2   c2b  vddo clkinv
xk2b    c2b  c2   vddo clkinv
vvcm    vcmr 0    dc 0.8
rvcm    vcmr vcm  1k

* ---------------------------------------------------------------- two OTAs in integrator feedback
.subckt otaload vcm c1 c1b c2 c2b vbn vbp vcn vcp rs vdd
xota  inp inn outp outn vcm c1 c1b c2 c2b vbn vbp vcn vcp vdd 0 ota
cfp   outp inn 1p
cfn   outn inp 1p
cinp  inp  0   0.5p
cinn  inn  0   0.5p
xrs1  outp rs  inn 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs2  outn rs  inp 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

vrs     rss  0    dc 0 pwl(0 {vdd} 8u {vdd} 8.0005u 0)
rrs     rss  rs   1k
xota1   vcm c1 c1b c2 c2b vbn vbp vcn vcp rs vddo otaload
xota2   vcm c1 c1b c2 c2b vbn vbp vcn vcp rs vddo otaload

.control
set num_threads=1

* ---------------------------------------------------------------- supply ramp
tran 0.5n 30u 0 2n uic
let ok = time[length(time) - 1] gt 29.9u
set ok = "$&ok"

* settling of each level to within 5 mV of its final value, from 90 % of the
* supply. The CMFB clocks kick vcn and vcp by up to about 12 mV at their edges,
* so each level is read once a clock period, 60 ns after the k1 edge and clear
* of every edge, and its final value is the last such reading.
linearize v(vbl) v(vbn) v(vbp) v(vcn) v(vcp) v(vddb) i(vddb) i(vpix)
let step = time[1] - time[0]
let per = floor(250n / step + 0.5)
let first_point = floor(62n / step + 0.5)
let readings = floor((length(time) - 1 - first_point) / per)
let last_point = first_point + (readings - 1) * per
set bias_settle_us = 0
foreach node vbl vbn vbp vcn vcp
  let final = v($node)[last_point]
  let settle = 0
  let k = 0
  while k lt readings
    let point = first_point + k * per
    if abs(v($node)[point] - final) gt 5m
      let settle = time[point] - 4.5u
    end
    let k = k + 1
  end
  let settle = settle * 1e6
  if settle lt 0
    let settle = 0
  end
  if settle gt $bias_settle_us
    set bias_settle_us = "$&settle"
  end
  echo "settle_{$node}_us = $&settle"
end
if $ok = 0
  set bias_settle_us = 1000
end

* levels and currents over the last two clock cycles
let last = length(time) - 1
let first = last - 1000
let vbl_v = mean(v(vbl)[first,last])
let vbn_v = mean(v(vbn)[first,last])
let vbp_v = mean(v(vbp)[first,last])
let vcn_v = mean(v(vcn)[first,last])
let vcp_v = mean(v(vcp)[first,last])
let idd_ua = -mean(i(vddb)[first,last]) * 1e6
let line_ua = -mean(i(vpix)[first,last]) * 1e6
let ripple_vbn_mv = (vecmax(v(vbn)[first,last]) - vecmin(v(vbn)[first,last])) * 1000
let ripple_vcp_mv = (vecmax(v(vcp)[first,last]) - vecmin(v(vcp)[first,last])) * 1000
if $ok = 0
  let idd_ua = 1000
  let line_ua = 0
end

* ---------------------------------------------------------------- figures
echo "vbl_v = $&vbl_v"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
echo "idd_ua = $&idd_ua"
echo "line_ua = $&line_ua"
echo "ripple_vbn_mv = $&ripple_vbn_mv"
echo "ripple_vcp_mv = $&ripple_vcp_mv"
echo "settle_us = $bias_settle_us"
rusage all
.endc
.end
