* cds_amp.sp: CDS amplifier sampling three pixel rows
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/csload.spice
.include design/bias.spice
.include design/ota.spice
.include design/cds_amp.spice
.include bench/pixel.spice
.param vdd=1.8

* ---------------------------------------------------------------- timing
* Row k starts at t0 + k*trow. The light level steps a microsecond before the
* next row, and the noise draws change at multiples of trow, both in holds.
* az opens on the falling edge of cycle A (cycle_a) and sin on that of cycle S
* (cycle_s), as in the sequencer.
.param tclk    = 250n
.param t0      = 8u
.param cycle_a = 10
.param cycle_s = 22
.param trow    = {(cycle_s + 68) * tclk}
.param edge    = 0.5n

* ---------------------------------------------------------------- supplies and references
vdd     vdd      0        {vdd}
vcds    vdd_cds  0        {vdd}
vvcm    vcm_src  0        0.8
rvcm    vcm_src  vcm      200
cvcm    vcm      0        1p
iref    ibias_src 0       1u
rref    ibias    ibias_src 10k

* ---------------------------------------------------------------- pixel, line and bias
vlevel  level    0  pwl(0 0.05 {t0+trow-1u} 0.05 {t0+trow-1u+edge} 0.5
+                         {t0+2*trow-1u} 0.5 {t0+2*trow-1u+edge} 0.95)
xpixel  pix rowrst rowtx level vdd 0  pixel row={trow}
xload   pix vbl 0                csload
xbias   ibias vbl vbn vbp vcn vcp vdd 0  bias

* ---------------------------------------------------------------- device under test
xdut    pix vcm az azb sin sinb outp outn c1 c1b c2 c2b vbn vbp vcn vcp vdd_cds 0  cds_amp

* ---------------------------------------------------------------- row sequence
* Levels before the drivers. rowrst, az and sin start high, so the operating
* point is taken in reset and autozero and the first row gets a long reset.
vaz     az_l     0  pulse({vdd} 0 {t0+(cycle_a-0.5)*tclk} {edge} {edge} {trow-(cycle_a-0.5)*tclk-edge} {trow})
vsin    sin_l    0  pulse({vdd} 0 {t0+(cycle_s-0.5)*tclk} {edge} {edge} {trow-(cycle_s-0.5)*tclk-edge} {trow})
vrst    rowrst_l 0  pulse({vdd} 0 {t0+3*tclk} {edge} {edge} {trow-3*tclk-edge} {trow})
vtx     rowtx_l  0  pulse(0 {vdd} {t0+cycle_a*tclk} {edge} {edge} {5*tclk-edge} {trow})
vconv   conv_l   0  pulse(0 {vdd} {t0+cycle_s*tclk} {edge} {edge} {65*tclk-edge} {trow})

xaz     az_l     0 0 vdd vdd  az      sky130_fd_sc_hd__buf_2
xazb    az_l     0 0 vdd vdd  azb     sky130_fd_sc_hd__inv_2
xsin    sin_l    0 0 vdd vdd  sin     sky130_fd_sc_hd__buf_2
xsinb   sin_l    0 0 vdd vdd  sinb    sky130_fd_sc_hd__inv_2
xrowrst rowrst_l 0 0 vdd vdd  rowrst  sky130_fd_sc_hd__buf_2
xrowtx  rowtx_l  0 0 vdd vdd  rowtx   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- clocks
* CMFB phases run freely. The integrator phases run only while conv is high.
vc1     c1_l     0  pulse(0 {vdd} 2n {edge} {edge} {tclk/2-4.5n} {tclk})
vc2     c2_l     0  pulse(0 {vdd} {tclk/2+2n} {edge} {edge} {tclk/2-4.5n} {tclk})
vp1     p1_l     0  pulse(0 {vdd} 2n {edge} {edge} {tclk/2-4.5n} {tclk})
vp2     p2_l     0  pulse(0 {vdd} {tclk/2+2n} {edge} {edge} {tclk/2-4.5n} {tclk})

xc1     c1_l     0 0 vdd vdd  c1      sky130_fd_sc_hd__buf_2
xc1b    c1_l     0 0 vdd vdd  c1b     sky130_fd_sc_hd__inv_2
xc2     c2_l     0 0 vdd vdd  c2      sky130_fd_sc_hd__buf_2
xc2b    c2_l     0 0 vdd vdd  c2b     sky130_fd_sc_hd__inv_2
xp1     p1_l conv_l 0 0 vdd vdd  p1   sky130_fd_sc_hd__and2_1
xp1b    p1       0 0 vdd vdd  p1b     sky130_fd_sc_hd__inv_1
xp2     p2_l conv_l 0 0 vdd vdd  p2   sky130_fd_sc_hd__and2_1
xp2b    p2       0 0 vdd vdd  p2b     sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- integrator input load
* Two 0.25 pF units per side as in the integrator, sampled in p1 and emptied
* to VCM in p2, through the integrator's lvt 1/0.35 and 2/0.35 switches.
.subckt sample in unit p1 p1b p2 p2b vcm vdd vss
xinn    in   p1  unit vss  sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp    in   p1b unit vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsn    vcm  p2  unit vss  sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsp    vcm  p2b unit vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs     vcm  unit sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
.ends sample

xsp1    outp unitp1 p1 p1b p2 p2b vcm vdd 0  sample
xsp2    outp unitp2 p1 p1b p2 p2b vcm vdd 0  sample
xsn1    outn unitn1 p1 p1b p2 p2b vcm vdd 0  sample
xsn2    outn unitn2 p1 p1b p2 p2b vcm vdd 0  sample
cwp     outp     0  10f
cwn     outn     0  10f

* ---------------------------------------------------------------- tracking probe
* held keeps the line from the start of the az edge, so that the output can
* be compared with Vrst - v(pix) while the line moves. busy is high while that
* error exceeds 0.3 mV and drops as the sin edge starts, so its last fall in
* a row always exists. The probe senses only and loads nothing.
bhold   0 held  I = 1m * (v(pix) - v(held)) * v(az_l) / {vdd}
chold   held 0  1p
rhold   held 0  1T
btrack  track 0 V = abs(v(outp) - v(outn) - v(held) + v(pix))
bbusy   busy  0 V = 0.25 * (1 + tanh((v(track) - 0.3m) / 10u))
+                   * (1 + tanh((v(sin_l) - 0.95 * {vdd}) / 10m))

* ---------------------------------------------------------------- analysis
.option reltol=1e-4
.save v(pix) v(outp) v(outn) v(busy) i(vcds)
.tran 1n {t0+3*trow}

* ---------------------------------------------------------------- figures
* 5, 50 and 95 % of full scale in rows 1, 2 and 3. The line is read where the
* az and sin edges start, because the switch gates kick the line as soon as
* they move. The output is read at the end of p1 in the first conversion
* cycle and again 64 cycles later. settle counts from the rise of rowtx to
* the last time the tracking error left 0.3 mV, and reads the whole window
* when the error is still above 0.3 mV as sin opens.
.meas tran vrst_05  find v(pix) at={t0+(cycle_a-0.5)*tclk}
.meas tran vsig_05  find v(pix) at={t0+(cycle_s-0.5)*tclk}
.meas tran outp_05  find v(outp) at={t0+(cycle_s+0.5)*tclk-3n}
.meas tran outn_05  find v(outn) at={t0+(cycle_s+0.5)*tclk-3n}
.meas tran endp_05  find v(outp) at={t0+(cycle_s+64.5)*tclk-3n}
.meas tran endn_05  find v(outn) at={t0+(cycle_s+64.5)*tclk-3n}
.meas tran last_05  when v(busy)=0.5 fall=last from={t0+cycle_a*tclk} to={t0+(cycle_s-0.5)*tclk+5n}

.meas tran vrst_50  find v(pix) at={t0+trow+(cycle_a-0.5)*tclk}
.meas tran vsig_50  find v(pix) at={t0+trow+(cycle_s-0.5)*tclk}
.meas tran outp_50  find v(outp) at={t0+trow+(cycle_s+0.5)*tclk-3n}
.meas tran outn_50  find v(outn) at={t0+trow+(cycle_s+0.5)*tclk-3n}
.meas tran endp_50  find v(outp) at={t0+trow+(cycle_s+64.5)*tclk-3n}
.meas tran endn_50  find v(outn) at={t0+trow+(cycle_s+64.5)*tclk-3n}
.meas tran last_50  when v(busy)=0.5 fall=last from={t0+trow+cycle_a*tclk} to={t0+trow+(cycle_s-0.5)*tclk+5n}

.meas tran vrst_95  find v(pix) at={t0+2*trow+(cycle_a-0.5)*tclk}
.meas tran vsig_95  find v(pix) at={t0+2*trow+(cycle_s-0.5)*tclk}
.meas tran outp_95  find v(outp) at={t0+2*trow+(cycle_s+0.5)*tclk-3n}
.meas tran outn_95  find v(outn) at={t0+2*trow+(cycle_s+0.5)*tclk-3n}
.meas tran endp_95  find v(outp) at={t0+2*trow+(cycle_s+64.5)*tclk-3n}
.meas tran endn_95  find v(outn) at={t0+2*trow+(cycle_s+64.5)*tclk-3n}
.meas tran last_95  when v(busy)=0.5 fall=last from={t0+2*trow+cycle_a*tclk} to={t0+2*trow+(cycle_s-0.5)*tclk+5n}

.meas tran icds     avg i(vcds) from={t0+trow} to={t0+2*trow}

.meas tran step_05      param='(vrst_05 - vsig_05) / 0.5'
.meas tran error_05_mv  param='(outp_05 - outn_05 - vrst_05 + vsig_05) * 1e3'
.meas tran cm_05_v      param='(outp_05 + outn_05) / 2'
.meas tran settle_05_ns param='(last_05 - t0 - cycle_a*tclk) * 1e9'
.meas tran droop_05_mv  param='(endp_05 - endn_05 - outp_05 + outn_05) * 1e3'

.meas tran step_50      param='(vrst_50 - vsig_50) / 0.5'
.meas tran error_50_mv  param='(outp_50 - outn_50 - vrst_50 + vsig_50) * 1e3'
.meas tran cm_50_v      param='(outp_50 + outn_50) / 2'
.meas tran settle_50_ns param='(last_50 - t0 - trow - cycle_a*tclk) * 1e9'
.meas tran droop_50_mv  param='(endp_50 - endn_50 - outp_50 + outn_50) * 1e3'

.meas tran step_95      param='(vrst_95 - vsig_95) / 0.5'
.meas tran error_95_mv  param='(outp_95 - outn_95 - vrst_95 + vsig_95) * 1e3'
.meas tran cm_95_v      param='(outp_95 + outn_95) / 2'
.meas tran settle_95_ns param='(last_95 - t0 - 2*trow - cycle_a*tclk) * 1e9'
.meas tran droop_95_mv  param='(endp_95 - endn_95 - outp_95 + outn_95) * 1e3'

.meas tran dark_v       param='vdd - vrst_50'
.meas tran idd_ua       param='-icds * 1e6'

* ---------------------------------------------------------------- CPU time
.control
rusage all
.endc
.end
