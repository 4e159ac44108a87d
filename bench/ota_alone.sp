* ota_alone.sp: open-loop gain of the OTA alone over its output range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include design/bias.spice
.include design/ota.spice
.param vdd=1.8

* ---------------------------------------------------------------- bias
xbias   ibias vbl vbn vbp vcn vcp vdd 0 bias

* ---------------------------------------------------------------- CMFB clocks
* c1 and c2 at 4 MHz with 10 ns of non-overlap, through the kit's inverters.
* Each source's dc level equals its level at the start of the transient.
.subckt phase in out outb vdd
xa in   0 0 vdd vdd outb sky130_fd_sc_hd__inv_2
xb outb 0 0 vdd vdd out  sky130_fd_sc_hd__inv_2
.ends
vc1     c1s  0  dc {vdd} pulse({vdd} 0 118n 0.3n 0.3n 136.4n 250n)
vc2     c2s  0  dc 0     pulse(0 {vdd} 131n 0.3n 0.3n 112n 250n)
xc1     c1s  c1 c1b vdd phase
xc2     c2s  c2 c2b vdd phase

* ---------------------------------------------------------------- OTA
xota    inp inn outp outn vcm c1 c1b c2 c2b vbn vbp vcn vcp vdd 0 ota
clp     outp 0  10f
cln     outn 0  10f

* ---------------------------------------------------------------- holding paths
* In the transient each input is tied to the opposite output through 1 kOhm
* and 1 nH, a unity-gain loop in which the CMFB settles; the resistor damps
* the inductor against the input capacitance. For the operating point the
* paths become 1 mOhm behind 10 TH, open above a few Hz, and the offset
* sources move the outputs to each state. The CMFB node is held the same way
* at its settled offset from the output common mode, and left free in the
* transient.
vhold_p  outn    hold_p   dc 0
vhold_n  outp    hold_n   dc 0
rhold_p  hold_p  hold_p1  1k
rhold_n  hold_n  hold_n1  1k
lhold_p  hold_p1 sump     1n
lhold_n  hold_n1 sumn     1n
bhold_cm out_cm  0        V = (v(outp) + v(outn)) / 2
vhold_cm out_cm  hold_cm  dc 0
rhold_cm hold_cm hold_cm1 1e13
lhold_cm hold_cm1 xota.cmfb 1n

* ---------------------------------------------------------------- ac drive
* Series sources at the inputs, 0 V at dc. The summing nodes keep a small
* capacitance to ground so that they are defined at ac.
vtp     sump inp  dc 0 ac 0
vtn     sumn inn  dc 0 ac 0
cinp    sump 0    0.2p
cinn    sumn 0    0.2p

.control
set num_threads=1

* ---------------------------------------------------------------- settled state
* The CMFB node ripples by tens of mV over a clock cycle, so the state that
* is held is the average over the last four cycles.
tran 1n 8u
let end = length(time) - 1
let tran_ok = time[end] gt 7.9u
meas tran outp_avg avg v(outp) from=7u to=8u
meas tran outn_avg avg v(outn) from=7u to=8u
meas tran inp_avg avg v(inp) from=7u to=8u
meas tran inn_avg avg v(inn) from=7u to=8u
meas tran cmfb_avg avg v(xota.cmfb) from=7u to=8u
meas tran vcm_avg avg v(vcm) from=7u to=8u
let vout_cm = (outp_avg + outn_avg) / 2
let vin_cm = (inp_avg + inn_avg) / 2
let cm_offset = vout_cm - cmfb_avg
let supply = v(vdd)[end]
let tran_cm_error = (vout_cm - vcm_avg) * 1e3
set tran_ok = "$&tran_ok"
set vout_cm = "$&vout_cm"
set vin_cm = "$&vin_cm"
set cm_offset = "$&cm_offset"
set supply = "$&supply"
set tran_cm_error = "$&tran_cm_error"
echo "tran_cm_error_mv = $tran_cm_error"
destroy all

* ---------------------------------------------------------------- states
* Differential output of 0 and +-0.5 V, each in both CMFB phases, read at
* 10 Hz against the voltage across the OTA inputs.
alter rhold_cm = 1m
alter rhold_p = 1m
alter rhold_n = 1m
alter lhold_p = 1e13
alter lhold_n = 1e13
alter lhold_cm = 1e13
alter vhold_cm dc = $cm_offset
alter vtp acmag = 0.5
alter vtn acmag = 0.5
alter vtn acphase = 180
set gain_db = 1000
set names = ( mid high low )
set vods = ( 0 0.5 -0.5 )
foreach state 1 2 3
  let shift_p = $vout_cm - $vods[$state] / 2 - $vin_cm
  let shift_n = $vout_cm + $vods[$state] / 2 - $vin_cm
  alter vhold_p dc = $&shift_p
  alter vhold_n dc = $&shift_n
  foreach phase 1 2
    if $phase = 1
      alter vc1 dc = $supply
      alter vc2 dc = 0
    else
      alter vc1 dc = 0
      alter vc2 dc = $supply
    end
    op
    let vod_error = (v(outp) - v(outn) - $vods[$state]) * 1e3
    let cm_error = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
    set vod_error = "$&vod_error"
    set cm_error = "$&cm_error"
    destroy $curplot
    ac dec 1 10 100
    let gain = db(mag((v(outp)[0] - v(outn)[0]) / (v(inp)[0] - v(inn)[0])))
    set gain = "$&gain"
    destroy $curplot
    echo "state {$names[$state]}_c$phase"
    echo "vod_error_mv = $vod_error"
    echo "op_cm_error_mv = $cm_error"
    echo "gain_{$names[$state]}_c{$phase}_db = $gain"

* A state that missed its output by more than 10 mV, or its common mode by
* more than 20 mV, is not the state that the row names.
    if abs($vod_error) gt 10
      set gain = 0
    end
    if abs($cm_error) gt 20
      set gain = 0
    end
    if $gain lt $gain_db
      set gain_db = $gain
    end
  end
end

* ---------------------------------------------------------------- figure
* A run that measured nothing, stopped short or settled away from VCM
* prints a miss.
if $gain_db = 1000
  set gain_db = 0
end
if $tran_ok = 0
  set gain_db = 0
end
if abs($tran_cm_error) gt 20
  set gain_db = 0
end
echo "gain_db = $gain_db"
rusage all
.endc
.end
