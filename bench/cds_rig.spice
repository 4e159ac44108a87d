* ---------------------------------------------------------------- cds_rig.spice
* CDS amplifier with its pixel, line and integrator load, held for .op

.param signal=0 period=250n

* ---------------------------------------------------------------- pixel, line, bias
vlevel   level  0  {signal}
xpixel   pix rowrst rowtx level vdd 0  pixel
xload    pix vbl 0  csload
xbias    ibias vbl vbn vbp vcn vcp vdd 0  bias

* ---------------------------------------------------------------- controls
* The row sequence of the logic from the cycle that starts at row_start:
* rowrst in cycles 1 to 3, az until the falling edge of cycle A, rowtx in
* cycles A + 1 to A + 5, sin until the falling edge of cycle S, and four
* conversion cycles from S + 1, after which the output is held with only c1
* and c2 running. A and S follow the sequencer and are set here alone.
* Each source's dc level equals its level at the start of the transient, so
* the first operating point has the pixel in reset and the amplifiers in
* autozero, and .control sets it for the operating point of each state.
.param row_start = 10u
.param cycle_a   = 10
.param cycle_s   = 22
.param az_open   = {row_start + (cycle_a - 0.5) * period}
.param sin_open  = {row_start + (cycle_s - 0.5) * period}
.param tx_start  = {row_start + cycle_a * period}
.param conv_start = {row_start + cycle_s * period}
.param conv_end  = {conv_start + 4 * period}

* States are read 100 ns into a clock phase: autozero and transfer just
* before az and sin open, and p1 and p2 in the third conversion cycle.
.csparam read_az       = {az_open - 25n}
.csparam read_transfer = {sin_open - 25n}
.csparam read_p1       = {conv_start + 2 * period + 100n}
.csparam read_p2       = {conv_start + 2 * period + 225n}
.csparam run_end       = {conv_end}

.subckt phase in out outb vdd
xa in   0 0 vdd vdd outb sky130_fd_sc_hd__inv_2
xb outb 0 0 vdd vdd out  sky130_fd_sc_hd__inv_2
.ends
vrowrst  rowrst_s  0  dc {vdd} pwl(0 {vdd} 1u {vdd} 1.0005u 0 {row_start} 0 {row_start+0.5n} {vdd}
+                                  {row_start+3*period} {vdd} {row_start+3*period+0.5n} 0)
vrowtx   rowtx_s   0  dc 0 pwl(0 0 {tx_start} 0 {tx_start+0.5n} {vdd} {tx_start+5*period} {vdd} {tx_start+5*period+0.5n} 0)
vaz      az_s      0  dc {vdd} pwl(0 {vdd} {az_open} {vdd} {az_open+0.5n} 0)
vsin     sin_s     0  dc {vdd} pwl(0 {vdd} {sin_open} {vdd} {sin_open+0.5n} 0)
vrst     rst_s     0  dc {vdd} pwl(0 {vdd} {conv_start} {vdd} {conv_start+0.5n} 0 {conv_end} 0 {conv_end+0.5n} {vdd})
vc1      c1_s      0  dc {vdd} pulse({vdd} 0 118n 0.3n 0.3n 136.4n {period})
vc2      c2_s      0  dc 0 pulse(0 {vdd} 131n 0.3n 0.3n 112n {period})
vp1      p1_s      0  dc 0 pulse(0 {vdd} {conv_start+5n} 0.3n 0.3n 113n {period} 4)
vp1d     p1d_s     0  dc 0 pulse(0 {vdd} {conv_start+5n} 0.3n 0.3n 115n {period} 4)
vp2      p2_s      0  dc 0 pulse(0 {vdd} {conv_start+131n} 0.3n 0.3n 112n {period} 4)
vp2d     p2d_s     0  dc 0 pulse(0 {vdd} {conv_start+131n} 0.3n 0.3n 114n {period} 4)
vq       q_s       0  dc 0 pulse(0 {vdd} {conv_start+255n} 0.3n 0.3n 249n {2*period} 2)
vhalf    half_s    0  dc 0 pwl(0 0 {conv_start} 0 {conv_start+0.5n} {vdd} {conv_start+period} {vdd} {conv_start+period+0.5n} 0)
xrowrst  rowrst_s  rowrst  rowrst_b  vdd phase
xrowtx   rowtx_s   rowtx   rowtx_b   vdd phase
xaz      az_s      az      azb       vdd phase
xsin     sin_s     sin     sinb      vdd phase
xrst     rst_s     rst     rstb      vdd phase
xc1      c1_s      c1      c1b       vdd phase
xc2      c2_s      c2      c2b       vdd phase
xp1      p1_s      p1      p1b       vdd phase
xp1d     p1d_s     p1d     p1db      vdd phase
xp2      p2_s      p2      p2b       vdd phase
xp2d     p2d_s     p2d     p2db      vdd phase
xq       q_s       q       qb        vdd phase
xhalf    half_s    half    half_b    vdd phase

* ---------------------------------------------------------------- CDS amplifier and its load
xcds     pix vcm az azb sin sinb cdsp cdsn c1 c1b c2 c2b vbn vbp vcn vcp vdd 0  cds_amp
* The integrator's CMFB phases are swapped, as in the column.
xint     cdsp cdsn dacap dacan dacbp dacbn intp intn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb
+        vcm c2 c2b c1 c1b vbn vbp vcn vcp vdd 0  integrator
xcmp     intp intn p1 cq cqb vdd 0  comparator
xdac     q qb half vrefp vrefn vcm dacap dacan dacbp dacbn vdd 0  fbdac

* ---------------------------------------------------------------- holding paths
* Open during the transient (10 TOhm behind 1 nH). For the operating point of a
* state, .control closes them all (1 mOhm behind 10 TH), and each node is tied
* to its settled offset from the node that drives it, so the dc loops stay
* closed. A path on a node that is driven in that state only repeats its
* settled level. 10 TH leaves a 1 pF node free above 1 Hz. The plates of the
* sampling capacitors, the floating diffusion and the comparator's latch,
* which float or could rest in either state, are tied to ground.
bcm_cds  cds_cm 0  V = (v(cdsp) + v(cdsn)) / 2
bcm_int  int_cm 0  V = (v(intp) + v(intn)) / 2
.subckt hold node reference
vhold reference a dc 0
rhold a b 1e13
lhold b node 1n
.ends
xh_csp   xcds.sump          cdsp    hold
xh_csn   xcds.sumn          cdsn    hold
xh_ccm   xcds.x_ota.cmfb    cds_cm  hold
xh_cap   xcds.ap            0       hold
xh_can   xcds.an            0       hold
xh_isp   xint.sum_p         intp    hold
xh_isn   xint.sum_n         intn    hold
xh_icm   xint.x1.cmfb       int_cm  hold
xh_lap   xint.la_p          0         hold
xh_rap   xint.ra_p          0         hold
xh_lbp   xint.lb_p          0         hold
xh_rbp   xint.rb_p          0         hold
xh_lan   xint.la_n          0         hold
xh_ran   xint.ra_n          0         hold
xh_lbn   xint.lb_n          0         hold
xh_rbn   xint.rb_n          0         hold
xh_fd    xpixel.fd          0         hold
xh_cq    cq                 0         hold
xh_cqb   cqb                0         hold

* ---------------------------------------------------------------- injections
iinj_sp  0  xcds.sump        dc 0 ac 0
iinj_sn  0  xcds.sumn        dc 0 ac 0
iinj_op  0  cdsp             dc 0 ac 0
iinj_on  0  cdsn             dc 0 ac 0
iinj_cm  0  xcds.x_ota.cmfb  dc 0 ac 0
