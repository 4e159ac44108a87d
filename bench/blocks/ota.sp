* ota.sp: OTA loop gain, phase margin and common mode in both uses
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/bias.spice
.include design/ota.spice
.param vdd=1.8

* ---------------------------------------------------------------- supply, references, bias
* The supply ramps over 5 us for the start-up check, and .op and .ac use the dc value.
vddo    vddo 0    dc {vdd} pwl(0 0 5u {vdd})
vddb    vddb 0    dc {vdd} pwl(0 0 5u {vdd})
vvcm    vcmr 0    dc 0.8
rvcm    vcmr vcm  1k
iref    ibias 0   1u
rref    ibias 0   100meg
xbias   ibias vbl vbn vbp vcn vcp vddb 0 bias

* ---------------------------------------------------------------- clocks
.subckt clkinv in out vdd
xn out in 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3  nf=1 ad=0.377  as=0.377  pd=3.18 ps=3.18
.ends

* c1 and c2 at 4 MHz with 10 ns of non-overlap, each with its complement
vk1     k1s  0    dc 0     pulse(0 {vdd} 2n   0.5n 0.5n 113n 250n)
vk2     k2s  0    dc {vdd} pulse(0 {vdd} 127n 0.5n 0.5n 113n 250n)
rk1     k1s  k1   1k
rk2     k2s  k2   1k
xk1a    k1   c1b  vddo clkinv
xk1b    c1b  c1   vddo clkinv
xk2a    k2   c2b  vddo clkinv
xk2b    c2b  c2   vddo clkinv

* ---------------------------------------------------------------- OTA and its feedback network
xota    inp inn outp outn vcm c1 c1b c2 c2b vbn vbp vcn vcp vddo 0 ota

* feedback, input and load capacitors, altered for each use and phase
cfp     outp sumn 1p
cfn     outn sump 1p
cinp    sump 0    0.5p
cinn    sumn 0    0.5p
clp     outp 0    25f
cln     outn 0    25f

* reset switches tie each output to its input until 8 us, as the integrator
* reset does.  NMOS only and 0.5 um long, so that they leak little once open.
vrs     rss  0    dc 0 pwl(0 {vdd} 8u {vdd} 8.0005u 0)
rrs     rss  rs   1k
xrs1    outp rs   sumn 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs2    outn rs   sump 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- common-mode kick
* 30 fC into each output at 20.02 us, a common-mode step of about 50 mV.
ikp     0    outp dc 0 pwl(0 0 20.02u 0 20.021u 3u 20.031u 3u 20.032u 0)
ikn     0    outn dc 0 pwl(0 0 20.02u 0 20.021u 3u 20.031u 3u 20.032u 0)

* ---------------------------------------------------------------- loop probes
* Series sources at the OTA inputs break the differential loop (voltage and
* current injection).  They are 0 V at dc.
vtp     inp  sump dc 0 ac 0
vtn     inn  sumn dc 0 ac 0
itp     0    inp  dc 0 ac 0
itn     0    inn  dc 0 ac 0

* Forcing branches for the CMFB node and the outputs, open until altered.
* Each couples through 1 uF, so the dc operating point is left alone.
rfx     xota.cmfb fx  1e15
cfx     fx   fxs  1u
vfx     fxs  0    dc 0 ac 1
rfop    outp fop  1e15
rfon    outn fon  1e15
cfop    fop  fosp 1u
cfon    fon  fosn 1u
vfop    fosp 0    dc 0 ac 1
vfon    fosn 0    dc 0 ac 1

* ---------------------------------------------------------------- dc holds
* The summing nodes and the CMFB node float at dc.  For .op and .ac they are
* held through 1 TH inductors at the offsets that the settled transient leaves,
* referred to the outputs so that the dc loops stay closed.  In the transient
* the paths are opened by 10 TOhm and the inductors are 1 nH, because a large
* inductance there stalls the time step.
vshp    outn hsp  dc 0
vshn    outp hsn  dc 0
rhp     hsp  hsp2 1e13
rhn     hsn  hsn2 1e13
lhp     hsp2 sump 1n
lhn     hsn2 sumn 1n
bcm     hcm  0    v = (v(outp) + v(outn)) / 2
vcmoff  hcm2 hcm  dc 0
rcm     hcm2 hcm3 1e13
lcm     hcm3 xota.cmfb 1n

.control
set num_threads=1

* ---------------------------------------------------------------- start-up and operating point
* The kick at 20 us ends the start-up window.
tran 0.5n 26u 0 2n uic
let cm = (v(outp) + v(outn)) / 2
let early = time lt 20u
let outside = (abs(cm - v(vcm)) gt 0.02) * early
let index = vector(length(cm))
let last_out = vecmax(outside * index)
let settle_us = (time[last_out] - 4.5u) * 1e6
if last_out ge vecmax(early * index) - 1
  let settle_us = 1000
end
let tran_ok = time[length(time) - 1] gt 25.9u
if tran_ok = 0
  let settle_us = 1000
end
set settle_us = "$&settle_us"
set tran_ok = "$&tran_ok"

* hold the settled state
let np = length(cm) - 1
let shp = v(outn)[np] - v(sump)[np]
let shn = v(outp)[np] - v(sumn)[np]
let cmo = v(xota.cmfb)[np] - cm[np]
let vin_cm = (v(sump)[np] + v(sumn)[np]) / 2
let vdd_v = v(vddo)[np]
set vin_cm_v = "$&vin_cm"
set vdd_v = "$&vdd_v"
alter vshp dc = $&shp
alter vshn dc = $&shn
alter vcmoff dc = $&cmo
alter rhp = 1e-3
alter rhn = 1e-3
alter rcm = 1e-3
alter lhp = 1e12
alter lhn = 1e12
alter lcm = 1e12

* averages over the last two clock cycles
linearize cm v(vcm) i(vddo) i(vddb)
let last = length(time) - 1
let first = last - 1000
let vout_cm = mean(cm[first,last])
let cm_error = (vout_cm - mean(v(vcm)[first,last])) * 1000
let idd_ua = -mean(i(vddo)[first,last]) * 1e6
let bias_idd_ua = -mean(i(vddb)[first,last]) * 1e6
set vout_cm_v = "$&vout_cm"
set cm_error_mv = "$&cm_error"
set idd_ua = "$&idd_ua"
set bias_idd_ua = "$&bias_idd_ua"

* ---------------------------------------------------------------- recovery from the kick
* Each cycle after the kick is compared point by point with the cycle before
* it, so the clock ripple cancels. The linearized step is 0.5 ns, 500 points
* a cycle.
let kick_peak = 0
let last_out = 0
let base = 79 * 500
let point = vector(500) + 1
let cycle = 80
while cycle le 100
  let start = cycle * 500
  let away = abs(cm[start,start + 499] - cm[base,base + 499])
  if vecmax(away) gt kick_peak
    let kick_peak = vecmax(away)
  end
  let late = vecmax((away gt 2m) * point)
  if late gt 0
    let last_out = start + late - 1
  end
  let cycle = cycle + 1
end
let kick_mv = kick_peak * 1000
let recovery_us = (time[last_out] - 20.02u) * 1e6
if last_out = 0
  let recovery_us = 0
end
if kick_peak lt 20m
  let recovery_us = 1000
end
if $tran_ok = 0
  let recovery_us = 1000
end
set kick_mv = "$&kick_mv"
set recovery_us = "$&recovery_us"
op
let cm_op = (v(outp) + v(outn)) / 2
let cm_op_error = (cm_op - v(vcm)) * 1000
set cm_op_error_mv = "$&cm_op_error"
set vout_cm_op = "$&cm_op"

* ---------------------------------------------------------------- loop gain in each use and CMFB phase
* Per side: integrator p1 and p2, CDS amplifier tracking and holding.
set uses = ( int_p1 int_p2 cds_track cds_hold )
set cfs  = ( 1p   1p   4p  4p   )
set cins = ( 5f   0.5p 4p  0.3p )
set cls  = ( 25f  25f  1f  1f   )
set pm_dm_deg = 1000
set pm_cm_deg = 1000
set gain_db = 1000
set ugf_mhz = 1000
set gm_in_us = 0
foreach k 1 2 3 4
  alter cfp = $cfs[$k]
  alter cfn = $cfs[$k]
  alter cinp = $cins[$k]
  alter cinn = $cins[$k]
  alter clp = $cls[$k]
  alter cln = $cls[$k]
  set pm_dm_use = 1000
  set pm_cm_use = 1000
  set ugf_use = 1000
  set ugf_cm_use = 1000
  foreach phase 1 2
    if $phase = 1
      alter vk1 dc = $vdd_v
      alter vk2 dc = 0
    else
      alter vk1 dc = 0
      alter vk2 dc = $vdd_v
    end

* differential loop, voltage then current injection at the inputs
    alter vtp acmag = 0.5
    alter vtn acmag = 0.5
    alter vtn acphase = 180
    ac dec 40 10 2g
    set plot_v = $curplot
    let va = v(inp) - v(inn)
    let vb = v(sump) - v(sumn)
    let vo = v(outp) - v(outn)
    let gain = db(mag(vo[0] / va[0]))
    if gain lt $gain_db
      set gain_db = "$&gain"
    end
    alter vtp acmag = 0
    alter vtn acmag = 0
    alter itp acmag = 0.5
    alter itn acmag = 0.5
    alter itn acphase = 180
    ac dec 40 10 2g
    set plot_i = $curplot
    let ib = i(vtp) - i(vtn)
    let tv = -{$plot_v}.vb / {$plot_v}.va
    let ti = ib / (1 - ib)
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop)
    let loop_ph = cph(loop) * 180 / pi
    let n = mean(loop_db gt 0) * length(loop_db)
    let pm = 0
    let ugf = 0
    if n > 0
      if n < length(loop_db)
        let frac = loop_db[n - 1] / (loop_db[n - 1] - loop_db[n])
        let pm = 180 + loop_ph[n - 1] + frac * (loop_ph[n] - loop_ph[n - 1])
        let ugf = real(frequency[n - 1]) * (real(frequency[n]) / real(frequency[n - 1])) ^ frac
      end
    end
    if pm lt $pm_dm_use
      set pm_dm_use = "$&pm"
    end
    let ugf = ugf / 1e6
    if ugf lt $ugf_use
      set ugf_use = "$&ugf"
    end
    alter itp acmag = 0
    alter itn acmag = 0
    destroy $plot_v
    destroy $plot_i

* transconductance with the outputs held at ac ground
    if $k = 1
      if $phase = 1
        alter vtp acmag = 0.5
        alter vtn acmag = 0.5
        alter rfop = 1e-3
        alter rfon = 1e-3
        alter vfop acmag = 0
        alter vfon acmag = 0
        ac dec 1 10 100
        let io = i(vfop) - i(vfon)
        let vi = v(inp) - v(inn)
        let gm = mag(io[0] / vi[0]) * 1e6
        set gm_in_us = "$&gm"
        alter vtp acmag = 0
        alter vtn acmag = 0
        alter rfop = 1e15
        alter rfon = 1e15
        alter vfop acmag = 1
        alter vfon acmag = 1
        destroy $curplot
      end
    end

* CMFB loop, from one run with the CMFB node forced and one with the outputs
* forced.  The two admittance pairs give the loop gain exactly as long as the
* CMFB gates are the only one-way path from that node to the outputs.
    alter rfx = 1e-3
    ac dec 40 10 2g
    set plot_x = $curplot
    let hf = (v(outp) + v(outn)) / 2
    let iff = -i(vfx)
    alter rfx = 1e15
    alter rfop = 1e-3
    alter rfon = 1e-3
    ac dec 40 10 2g
    set plot_o = $curplot
    let hb = v(xota.cmfb)
    let ibo = -i(vfop) - i(vfon)
    let hf = {$plot_x}.hf
    let iff = {$plot_x}.iff
    let ya = iff / (1 / hb - hf)
    let yg = ya - ibo / (1 / hf - hb)
    let loop = yg / ((ya - yg) / (hf * hb) - ya)
    let loop_db = db(loop)
    let loop_ph = cph(loop) * 180 / pi
    let n = mean(loop_db gt 0) * length(loop_db)
    let pm = 0
    let ugf = 0
    if n > 0
      if n < length(loop_db)
        let frac = loop_db[n - 1] / (loop_db[n - 1] - loop_db[n])
        let pm = 180 + loop_ph[n - 1] + frac * (loop_ph[n] - loop_ph[n - 1])
        let ugf = real(frequency[n - 1]) * (real(frequency[n]) / real(frequency[n - 1])) ^ frac
      end
    end
    if pm lt $pm_cm_use
      set pm_cm_use = "$&pm"
    end
    let ugf = ugf / 1e6
    if ugf lt $ugf_cm_use
      set ugf_cm_use = "$&ugf"
    end
    alter rfop = 1e15
    alter rfon = 1e15
    destroy $plot_x
    destroy $plot_o
  end
  echo "pm_dm_$uses[$k]_deg = $pm_dm_use"
  echo "pm_cm_$uses[$k]_deg = $pm_cm_use"
  echo "ugf_$uses[$k]_mhz = $ugf_use"
  echo "ugf_cm_$uses[$k]_mhz = $ugf_cm_use"
  if $k = 2
    set ugf_mhz = $ugf_use
  end
  if $pm_dm_use lt $pm_dm_deg
    set pm_dm_deg = $pm_dm_use
  end
  if $pm_cm_use lt $pm_cm_deg
    set pm_cm_deg = $pm_cm_use
  end
end

* ---------------------------------------------------------------- gain over the input and output range
* Input common mode 0.65 and 0.85 V, outputs at VCM +-0.25 V per side.
alter vtp acmag = 0.5
alter vtn acmag = 0.5
alter vtn acphase = 180
set gain_range_db = 1000
set cases = ( ic065_op ic065_on ic085_op ic085_on )
set vics  = ( 0.65     0.65     0.85     0.85     )
set vods  = ( 0.5      -0.5     0.5      -0.5     )
foreach k 1 2 3 4
  let shift_p = $vout_cm_op - $vods[$k] / 2 - $vics[$k]
  let shift_n = $vout_cm_op + $vods[$k] / 2 - $vics[$k]
  alter vshp dc = $&shift_p
  alter vshn dc = $&shift_n
  ac dec 1 10 100
  let vo = v(outp) - v(outn)
  let vi = v(inp) - v(inn)
  let gain = db(mag(vo[0] / vi[0]))
  echo "gain_$cases[$k]_db = $&gain"
  if gain lt $gain_range_db
    set gain_range_db = "$&gain"
  end
  destroy $curplot
end

* ---------------------------------------------------------------- figures
* A figure that was never measured, a transient that stopped short or an output
* common mode off by more than 20 mV prints as a miss.
if $gain_db = 1000
  set gain_db = 0
end
if $gain_range_db = 1000
  set gain_range_db = 0
end
if $pm_dm_deg = 1000
  set pm_dm_deg = 0
end
if $pm_cm_deg = 1000
  set pm_cm_deg = 0
end
if $ugf_mhz = 1000
  set ugf_mhz = 0
end
if abs($cm_error_mv) gt 20
  set gain_db = 0
  set pm_dm_deg = 0
  set pm_cm_deg = 0
end
if abs($cm_op_error_mv) gt 20
  set gain_db = 0
  set pm_dm_deg = 0
  set pm_cm_deg = 0
end
if $tran_ok = 0
  set gain_db = 0
  set gain_range_db = 0
  set pm_dm_deg = 0
  set pm_cm_deg = 0
  set vout_cm_v = 0
end
echo "gain_db = $gain_db"
echo "gain_range_db = $gain_range_db"
echo "pm_dm_deg = $pm_dm_deg"
echo "pm_cm_deg = $pm_cm_deg"
echo "ugf_mhz = $ugf_mhz"
echo "gm_in_us = $gm_in_us"
echo "idd_ua = $idd_ua"
echo "vout_cm_v = $vout_cm_v"
echo "cm_error_mv = $cm_error_mv"
echo "cm_op_error_mv = $cm_op_error_mv"
echo "vin_cm_v = $vin_cm_v"
echo "startup_us = $settle_us"
echo "kick_mv = $kick_mv"
echo "cm_recovery_us = $recovery_us"
rusage all
.endc
.end
