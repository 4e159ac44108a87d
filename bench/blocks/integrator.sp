* integrator.sp: SC integrator step gain, settling and common mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/bias.spice
.include design/integrator.spice
.param vdd=1.8
.param x_level=0.2 period=250n

* ---------------------------------------------------------------- supply, references, bias
vsupply  vdd_source 0  {vdd}
rsupply  vdd_source vdd 0.5
vvcm     vcm_source 0  0.8
rvcm     vcm_source vcm 200
cvcm     vcm 0 100p
ibias    ibias 0 1u
rbias    ibias 0 100meg
xbias    ibias vbl vbn vbp vcn vcp vdd 0 bias

* ---------------------------------------------------------------- input and feedback levels
* The input is held at x_level differential around VCM, as the CDS output is.
* The feedback nodes take VCM for a 0 and the references for a 1 through 2 kOhm
* of switch, as fbdac gives them.
vinp     vinp_source 0  {0.8 + x_level/2}
rinp     vinp_source vinp 2k
vinn     vinn_source 0  {0.8 - x_level/2}
rinn     vinn_source vinn 2k
cinp     vinp 0 4p
cinn     vinn 0 4p
* d = 0 for cycles 1 to 4, then 1 for cycles 5 to 8, from 2.25 us
bdacp    dacp_source 0  V = time < 3.25u ? 0.8 : 1.05
bdacn    dacn_source 0  V = time < 3.25u ? 0.8 : 0.55
rdacap   dacp_source dacap 2k
rdacbp   dacp_source dacbp 2k
rdacan   dacn_source dacan 2k
rdacbn   dacn_source dacbn 2k

* ---------------------------------------------------------------- clocks
* Phase sources drive sky130 inverter pairs, which give each phase and its
* complement. p1 runs 5 to 118 ns of each cycle and p1d 2 ns longer, p2 131 to
* 243 ns and p2d 2 ns longer.
.subckt phase in out outb vdd
xa in   0 0 vdd vdd outb sky130_fd_sc_hd__inv_2
xb outb 0 0 vdd vdd out  sky130_fd_sc_hd__inv_2
.ends
vp1   p1s  0 pulse(0 {vdd} 5n   0.3n 0.3n 113n {period})
vp1d  p1ds 0 pulse(0 {vdd} 5n   0.3n 0.3n 115n {period})
vp2   p2s  0 pulse(0 {vdd} 131n 0.3n 0.3n 112n {period})
vp2d  p2ds 0 pulse(0 {vdd} 131n 0.3n 0.3n 114n {period})
vc1   c1s  0 pulse(0 {vdd} 5n   0.3n 0.3n 113n {period})
vc2   c2s  0 pulse(0 {vdd} 131n 0.3n 0.3n 112n {period})
vrst  rsts 0 pwl(0 {vdd} 2.25u {vdd} 2.2503u 0)
xp1   p1s  p1  p1b  vdd phase
xp1d  p1ds p1d p1db vdd phase
xp2   p2s  p2  p2b  vdd phase
xp2d  p2ds p2d p2db vdd phase
xc1   c1s  c1  c1b  vdd phase
xc2   c2s  c2  c2b  vdd phase
xrst  rsts rst rstb vdd phase

* ---------------------------------------------------------------- integrator and its load
* The integrator's CMFB phases are swapped, as in the column.
xdut  vinp vinn dacap dacan dacbp dacbn outp outn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb
+     vcm c2 c2b c1 c1b vbn vbp vcn vcp vdd 0 integrator
* comparator input and wire
cloadp outp 0 25f
cloadn outn 0 25f

.tran 2n 4.5u
.option method=gear

* ---------------------------------------------------------------- figures
* u is read 100 ns into each p1, where the integrator holds.
.meas tran u0 find par('v(outp)-v(outn)') at=2.355u
.meas tran u4 find par('v(outp)-v(outn)') at=3.355u
.meas tran u8 find par('v(outp)-v(outn)') at=4.355u
.meas tran cm_held find par('(v(outp)+v(outn))/2') at=4.355u
.meas tran step_up_mv   param='1e3*(u4-u0)/4'
.meas tran step_down_mv param='1e3*(u8-u4)/4'
.meas tran step_up_gain   param='(u4-u0)/4/(0.5*x_level)'
.meas tran step_down_gain param='(u8-u4)/4/(0.5*(x_level-0.5))'
.meas tran cm_error_mv param='1e3*(cm_held-0.8)'
* settling of the last step: state 10 ns before p2 ends against 100 ns into p1
.meas tran u8_early find par('v(outp)-v(outn)') at=4.233u
.meas tran settle_error_mv param='1e3*(u8-u8_early)'
.meas tran idd_ua avg par('-i(vsupply)*1e6') from=3.5u to=4.5u
.end
