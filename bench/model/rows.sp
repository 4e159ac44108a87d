* rows.sp: CDS rig rows at ten levels with set decisions
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/csload.spice
.include design/bias.spice
.include design/cds_amp.spice
.include design/integrator.spice
.include design/comparator.spice
.include design/fbdac.spice
.include design/clkgen.spice
.param vdd=1.8

* ---------------------------------------------------------------- rows
* Each row holds one CDS sample and runs a preset and its conversion cycles
* with the decisions below, which are those of the loop from the preset, so
* that every step starts from a state that a conversion reaches. The levels
* x and x - VFS of the ten rows give steps from 0.015 to 0.485 V of either
* sign, spaced most closely from 0.3 V up, where the settling excess grows
* steeply. Each row's last step is a small one, because its state is read in
* the done cycle and left out of the fit.
*
*   row  share  cycles  decisions
*   0    0.03   18      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0
*   1    0.13   5       0 0 0 1 0
*   2    0.22   8       0 0 1 0 0 0 1 0
*   3    0.30   11      0 1 0 0 1 0 0 0 1 0 0
*   4    0.40   10      0 1 0 1 0 0 1 0 1 0
*   5    0.60   10      1 0 1 0 1 1 0 1 0 1
*   6    0.70   11      1 0 1 1 1 0 1 1 0 1 1
*   7    0.78   8       1 1 0 1 1 1 0 1
*   8    0.87   5       1 1 1 0 1
*   9    0.97   13      1 1 1 1 1 1 1 1 1 1 1 0 1
*
* Row 0 follows the logic's sequence from a pixel reset, and cycle_a and
* cycle_s must equal AZ_OPEN and SIN_OPEN in rtl/column_logic.sv. Cycle c of
* a row is the clock period that starts c - 1 periods after its rising edge
* row_N. The later rows keep the reset sample of row 0 and take a new signal
* sample: sin closes in their cycle 1 and opens on the falling edge of cycle
* cycle_r, and the preset follows. The pixel moves the line to the next
* row's level during the conversion before, while sin is open. The CDS output
* then has cycle_r - 1 periods to settle after sin closes, which leaves it
* within 40 uV of settled at ss_hot and 2 uV at tt.
.param cycle_a=10 cycle_s=22 cycle_r=8
.param period={clock_period} e1=1n e2=1.5n
.param row_0={4u + period / 2}
.param row_1={row_0 + (cycle_s + 20) * period}
.param row_2={row_1 + (cycle_r + 7) * period}
.param row_3={row_2 + (cycle_r + 10) * period}
.param row_4={row_3 + (cycle_r + 13) * period}
.param row_5={row_4 + (cycle_r + 12) * period}
.param row_6={row_5 + (cycle_r + 12) * period}
.param row_7={row_6 + (cycle_r + 13) * period}
.param row_8={row_7 + (cycle_r + 10) * period}
.param row_9={row_8 + (cycle_r + 7) * period}
.param run_end={row_9 + (cycle_r + 15) * period + period}
.param conv_0={row_0 + cycle_s * period}
.param conv_1={row_1 + cycle_r * period}
.param conv_2={row_2 + cycle_r * period}
.param conv_3={row_3 + cycle_r * period}
.param conv_4={row_4 + cycle_r * period}
.param conv_5={row_5 + cycle_r * period}
.param conv_6={row_6 + cycle_r * period}
.param conv_7={row_7 + cycle_r * period}
.param conv_8={row_8 + cycle_r * period}
.param conv_9={row_9 + cycle_r * period}

* ---------------------------------------------------------------- pixel, line, bias
vlevel   level     0  pwl(0 0.03 {conv_0+2*period-20n} 0.03 {conv_0+2*period-19n} 0.13
+                        {conv_1+2*period-20n} 0.13 {conv_1+2*period-19n} 0.22 {conv_2+2*period-20n} 0.22
+                        {conv_2+2*period-19n} 0.30 {conv_3+2*period-20n} 0.30 {conv_3+2*period-19n} 0.40
+                        {conv_4+2*period-20n} 0.40 {conv_4+2*period-19n} 0.60 {conv_5+2*period-20n} 0.60
+                        {conv_5+2*period-19n} 0.70 {conv_6+2*period-20n} 0.70 {conv_6+2*period-19n} 0.78
+                        {conv_7+2*period-20n} 0.78 {conv_7+2*period-19n} 0.87 {conv_8+2*period-20n} 0.87
+                        {conv_8+2*period-19n} 0.97)
xpixel   pix rowrst rowtx level vdd 0  pixel
xload    pix vbl 0  csload
xbias    ibias vbl vbn vbp vcn vcp vdd 0  bias

* ---------------------------------------------------------------- controls
* Rising-edge controls move 1 ns after the clock edge and the sampling
* switches 1 ns after the falling edge, as the logic drives them. rowrst opens
* the run with a pixel reset, so the diffusion starts at its reset level, and
* rowtx moves the line for each later row in the second and third cycles of
* the conversion before it.
.subckt phase in out outb vdd
xa in   0 0 vdd vdd outb sky130_fd_sc_hd__inv_2
xb outb 0 0 vdd vdd out  sky130_fd_sc_hd__inv_2
.ends

vrowrst  rowrst_s  0  pwl(0 {vdd} 1u {vdd} {1u+0.5n} 0
+                        {row_0+e1} 0 {row_0+e2} {vdd} {row_0+3*period+e1} {vdd}
+                        {row_0+3*period+e2} 0)
vrowtx   rowtx_s   0  pwl(0 0 {row_0+cycle_a*period+e1} 0 {row_0+cycle_a*period+e2} {vdd}
+                        {row_0+(cycle_a+5)*period+e1} {vdd} {row_0+(cycle_a+5)*period+e2} 0 {conv_0+2*period+e1} 0
+                        {conv_0+2*period+e2} {vdd} {conv_0+4*period+e1} {vdd} {conv_0+4*period+e2} 0
+                        {conv_1+2*period+e1} 0 {conv_1+2*period+e2} {vdd} {conv_1+4*period+e1} {vdd}
+                        {conv_1+4*period+e2} 0 {conv_2+2*period+e1} 0 {conv_2+2*period+e2} {vdd}
+                        {conv_2+4*period+e1} {vdd} {conv_2+4*period+e2} 0 {conv_3+2*period+e1} 0
+                        {conv_3+2*period+e2} {vdd} {conv_3+4*period+e1} {vdd} {conv_3+4*period+e2} 0
+                        {conv_4+2*period+e1} 0 {conv_4+2*period+e2} {vdd} {conv_4+4*period+e1} {vdd}
+                        {conv_4+4*period+e2} 0 {conv_5+2*period+e1} 0 {conv_5+2*period+e2} {vdd}
+                        {conv_5+4*period+e1} {vdd} {conv_5+4*period+e2} 0 {conv_6+2*period+e1} 0
+                        {conv_6+2*period+e2} {vdd} {conv_6+4*period+e1} {vdd} {conv_6+4*period+e2} 0
+                        {conv_7+2*period+e1} 0 {conv_7+2*period+e2} {vdd} {conv_7+4*period+e1} {vdd}
+                        {conv_7+4*period+e2} 0 {conv_8+2*period+e1} 0 {conv_8+2*period+e2} {vdd}
+                        {conv_8+4*period+e1} {vdd} {conv_8+4*period+e2} 0)
vaz      az_s      0  pwl(0 {vdd} {row_0+(cycle_a-0.5)*period+e1} {vdd} {row_0+(cycle_a-0.5)*period+e2} 0)
vsin     sin_s     0  pwl(0 {vdd} {row_0+(cycle_s-0.5)*period+e1} {vdd} {row_0+(cycle_s-0.5)*period+e2} 0
+                        {row_1+period/2+e1} 0 {row_1+period/2+e2} {vdd} {row_1+(cycle_r-0.5)*period+e1} {vdd}
+                        {row_1+(cycle_r-0.5)*period+e2} 0 {row_2+period/2+e1} 0 {row_2+period/2+e2} {vdd}
+                        {row_2+(cycle_r-0.5)*period+e1} {vdd} {row_2+(cycle_r-0.5)*period+e2} 0 {row_3+period/2+e1} 0
+                        {row_3+period/2+e2} {vdd} {row_3+(cycle_r-0.5)*period+e1} {vdd} {row_3+(cycle_r-0.5)*period+e2} 0
+                        {row_4+period/2+e1} 0 {row_4+period/2+e2} {vdd} {row_4+(cycle_r-0.5)*period+e1} {vdd}
+                        {row_4+(cycle_r-0.5)*period+e2} 0 {row_5+period/2+e1} 0 {row_5+period/2+e2} {vdd}
+                        {row_5+(cycle_r-0.5)*period+e1} {vdd} {row_5+(cycle_r-0.5)*period+e2} 0 {row_6+period/2+e1} 0
+                        {row_6+period/2+e2} {vdd} {row_6+(cycle_r-0.5)*period+e1} {vdd} {row_6+(cycle_r-0.5)*period+e2} 0
+                        {row_7+period/2+e1} 0 {row_7+period/2+e2} {vdd} {row_7+(cycle_r-0.5)*period+e1} {vdd}
+                        {row_7+(cycle_r-0.5)*period+e2} 0 {row_8+period/2+e1} 0 {row_8+period/2+e2} {vdd}
+                        {row_8+(cycle_r-0.5)*period+e1} {vdd} {row_8+(cycle_r-0.5)*period+e2} 0 {row_9+period/2+e1} 0
+                        {row_9+period/2+e2} {vdd} {row_9+(cycle_r-0.5)*period+e1} {vdd} {row_9+(cycle_r-0.5)*period+e2} 0)
vrst     rst_s     0  pwl(0 {vdd} {conv_0+e1} {vdd} {conv_0+e2} 0
+                        {row_1+e1} 0 {row_1+e2} {vdd} {conv_1+e1} {vdd}
+                        {conv_1+e2} 0 {row_2+e1} 0 {row_2+e2} {vdd}
+                        {conv_2+e1} {vdd} {conv_2+e2} 0 {row_3+e1} 0
+                        {row_3+e2} {vdd} {conv_3+e1} {vdd} {conv_3+e2} 0
+                        {row_4+e1} 0 {row_4+e2} {vdd} {conv_4+e1} {vdd}
+                        {conv_4+e2} 0 {row_5+e1} 0 {row_5+e2} {vdd}
+                        {conv_5+e1} {vdd} {conv_5+e2} 0 {row_6+e1} 0
+                        {row_6+e2} {vdd} {conv_6+e1} {vdd} {conv_6+e2} 0
+                        {row_7+e1} 0 {row_7+e2} {vdd} {conv_7+e1} {vdd}
+                        {conv_7+e2} 0 {row_8+e1} 0 {row_8+e2} {vdd}
+                        {conv_8+e1} {vdd} {conv_8+e2} 0 {row_9+e1} 0
+                        {row_9+e2} {vdd} {conv_9+e1} {vdd} {conv_9+e2} 0
+                        {run_end-period+e1} 0 {run_end-period+e2} {vdd})
vconv    conv_s    0  pwl(0 0 {conv_0+e1} 0 {conv_0+e2} {vdd}
+                        {row_1-period+e1} {vdd} {row_1-period+e2} 0 {conv_1+e1} 0
+                        {conv_1+e2} {vdd} {row_2-period+e1} {vdd} {row_2-period+e2} 0
+                        {conv_2+e1} 0 {conv_2+e2} {vdd} {row_3-period+e1} {vdd}
+                        {row_3-period+e2} 0 {conv_3+e1} 0 {conv_3+e2} {vdd}
+                        {row_4-period+e1} {vdd} {row_4-period+e2} 0 {conv_4+e1} 0
+                        {conv_4+e2} {vdd} {row_5-period+e1} {vdd} {row_5-period+e2} 0
+                        {conv_5+e1} 0 {conv_5+e2} {vdd} {row_6-period+e1} {vdd}
+                        {row_6-period+e2} 0 {conv_6+e1} 0 {conv_6+e2} {vdd}
+                        {row_7-period+e1} {vdd} {row_7-period+e2} 0 {conv_7+e1} 0
+                        {conv_7+e2} {vdd} {row_8-period+e1} {vdd} {row_8-period+e2} 0
+                        {conv_8+e1} 0 {conv_8+e2} {vdd} {row_9-period+e1} {vdd}
+                        {row_9-period+e2} 0 {conv_9+e1} 0 {conv_9+e2} {vdd}
+                        {run_end-2*period+e1} {vdd} {run_end-2*period+e2} 0)
vhalf    half_s    0  pwl(0 0 {conv_0+e1} 0 {conv_0+e2} {vdd}
+                        {conv_0+period+e1} {vdd} {conv_0+period+e2} 0 {conv_1+e1} 0
+                        {conv_1+e2} {vdd} {conv_1+period+e1} {vdd} {conv_1+period+e2} 0
+                        {conv_2+e1} 0 {conv_2+e2} {vdd} {conv_2+period+e1} {vdd}
+                        {conv_2+period+e2} 0 {conv_3+e1} 0 {conv_3+e2} {vdd}
+                        {conv_3+period+e1} {vdd} {conv_3+period+e2} 0 {conv_4+e1} 0
+                        {conv_4+e2} {vdd} {conv_4+period+e1} {vdd} {conv_4+period+e2} 0
+                        {conv_5+e1} 0 {conv_5+e2} {vdd} {conv_5+period+e1} {vdd}
+                        {conv_5+period+e2} 0 {conv_6+e1} 0 {conv_6+e2} {vdd}
+                        {conv_6+period+e1} {vdd} {conv_6+period+e2} 0 {conv_7+e1} 0
+                        {conv_7+e2} {vdd} {conv_7+period+e1} {vdd} {conv_7+period+e2} 0
+                        {conv_8+e1} 0 {conv_8+e2} {vdd} {conv_8+period+e1} {vdd}
+                        {conv_8+period+e2} 0 {conv_9+e1} 0 {conv_9+e2} {vdd}
+                        {conv_9+period+e1} {vdd} {conv_9+period+e2} 0)

* ---------------------------------------------------------------- decisions
* The decision of conversion cycle j is registered on the falling edge that
* ends its p1 and holds through its p2 and the next p1, as the logic's
* decision register gives it.
vq       q_s       0  pwl(0 0 {conv_0+17.5*period+e1} 0 {conv_0+17.5*period+e2} {vdd}
+                        {conv_0+18.5*period+e1} {vdd} {conv_0+18.5*period+e2} 0 {conv_1+4.5*period+e1} 0
+                        {conv_1+4.5*period+e2} {vdd} {conv_1+5.5*period+e1} {vdd} {conv_1+5.5*period+e2} 0
+                        {conv_2+3.5*period+e1} 0 {conv_2+3.5*period+e2} {vdd} {conv_2+4.5*period+e1} {vdd}
+                        {conv_2+4.5*period+e2} 0 {conv_2+7.5*period+e1} 0 {conv_2+7.5*period+e2} {vdd}
+                        {conv_2+8.5*period+e1} {vdd} {conv_2+8.5*period+e2} 0 {conv_3+2.5*period+e1} 0
+                        {conv_3+2.5*period+e2} {vdd} {conv_3+3.5*period+e1} {vdd} {conv_3+3.5*period+e2} 0
+                        {conv_3+5.5*period+e1} 0 {conv_3+5.5*period+e2} {vdd} {conv_3+6.5*period+e1} {vdd}
+                        {conv_3+6.5*period+e2} 0 {conv_3+9.5*period+e1} 0 {conv_3+9.5*period+e2} {vdd}
+                        {conv_3+10.5*period+e1} {vdd} {conv_3+10.5*period+e2} 0 {conv_4+2.5*period+e1} 0
+                        {conv_4+2.5*period+e2} {vdd} {conv_4+3.5*period+e1} {vdd} {conv_4+3.5*period+e2} 0
+                        {conv_4+4.5*period+e1} 0 {conv_4+4.5*period+e2} {vdd} {conv_4+5.5*period+e1} {vdd}
+                        {conv_4+5.5*period+e2} 0 {conv_4+7.5*period+e1} 0 {conv_4+7.5*period+e2} {vdd}
+                        {conv_4+8.5*period+e1} {vdd} {conv_4+8.5*period+e2} 0 {conv_4+9.5*period+e1} 0
+                        {conv_4+9.5*period+e2} {vdd} {conv_4+10.5*period+e1} {vdd} {conv_4+10.5*period+e2} 0
+                        {conv_5+1.5*period+e1} 0 {conv_5+1.5*period+e2} {vdd} {conv_5+2.5*period+e1} {vdd}
+                        {conv_5+2.5*period+e2} 0 {conv_5+3.5*period+e1} 0 {conv_5+3.5*period+e2} {vdd}
+                        {conv_5+4.5*period+e1} {vdd} {conv_5+4.5*period+e2} 0 {conv_5+5.5*period+e1} 0
+                        {conv_5+5.5*period+e2} {vdd} {conv_5+7.5*period+e1} {vdd} {conv_5+7.5*period+e2} 0
+                        {conv_5+8.5*period+e1} 0 {conv_5+8.5*period+e2} {vdd} {conv_5+9.5*period+e1} {vdd}
+                        {conv_5+9.5*period+e2} 0 {conv_5+10.5*period+e1} 0 {conv_5+10.5*period+e2} {vdd}
+                        {conv_6+2.5*period+e1} {vdd} {conv_6+2.5*period+e2} 0 {conv_6+3.5*period+e1} 0
+                        {conv_6+3.5*period+e2} {vdd} {conv_6+6.5*period+e1} {vdd} {conv_6+6.5*period+e2} 0
+                        {conv_6+7.5*period+e1} 0 {conv_6+7.5*period+e2} {vdd} {conv_6+9.5*period+e1} {vdd}
+                        {conv_6+9.5*period+e2} 0 {conv_6+10.5*period+e1} 0 {conv_6+10.5*period+e2} {vdd}
+                        {conv_7+3.5*period+e1} {vdd} {conv_7+3.5*period+e2} 0 {conv_7+4.5*period+e1} 0
+                        {conv_7+4.5*period+e2} {vdd} {conv_7+7.5*period+e1} {vdd} {conv_7+7.5*period+e2} 0
+                        {conv_7+8.5*period+e1} 0 {conv_7+8.5*period+e2} {vdd} {conv_8+4.5*period+e1} {vdd}
+                        {conv_8+4.5*period+e2} 0 {conv_8+5.5*period+e1} 0 {conv_8+5.5*period+e2} {vdd}
+                        {conv_9+12.5*period+e1} {vdd} {conv_9+12.5*period+e2} 0 {conv_9+13.5*period+e1} 0
+                        {conv_9+13.5*period+e2} {vdd})

xrowrst  rowrst_s  rowrst  rowrst_b  vdd phase
xrowtx   rowtx_s   rowtx   rowtx_b   vdd phase
xaz      az_s      az      azb       vdd phase
xsin     sin_s     sin     sinb      vdd phase
xrst     rst_s     rst     rstb      vdd phase
xconv    conv_s    conv    conv_b    vdd phase
xhalf    half_s    half    half_b    vdd phase
xq       q_s       q       qb        vdd phase

* ---------------------------------------------------------------- column blocks
xclk     clk conv c1 c1b c2 c2b p1 p1b p1d p1db p2 p2b p2d p2db vdd 0  clkgen
xcds     pix vcm az azb sin sinb cdsp cdsn c1 c1b c2 c2b vbn vbp vcn vcp vdd 0  cds_amp
xint     cdsp cdsn dacap dacan dacbp dacbn intp intn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb
+        vcm c2 c2b c1 c1b vbn vbp vcn vcp vdd 0  integrator
xcmp     intp intn p1 cq cqb vdd 0  comparator
xdac     q qb half vrefp vrefn vcm dacap dacan dacbp dacbn vdd 0  fbdac

* ---------------------------------------------------------------- loads
* the comparator's buffer to the logic, and the column's wire estimates
xbuf_q   cq 0 0 vdd vdd cq_l  sky130_fd_sc_hd__buf_1
cw_cdsp  cdsp  0  10f
cw_cdsn  cdsn  0  10f
cw_intp  intp  0  10f
cw_intn  intn  0  10f
cw_q     cq    0  10f

* ---------------------------------------------------------------- simulator
* As in the conversion benches: gmin of 0.01 pS, so that the line does not
* ramp on it, and Gear integration, which does not ring from cycle to cycle.
* The truncation tolerance is 1 rather than 7: at 7 the integrator's steps at
* a full-scale level came out 0.25 % larger, a quarter of their settling
* excess, for 2.2 times the CPU at 1.
.option gmin=1e-14 trtol=1
.option klu
.option method=gear
.tran 10n {run_end}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let cds = v(cdsp) - v(cdsn)
let int = v(intp) - v(intn)
wrdata rows.txt pix az sin p1 p2 rst half q cds int
rusage all
.endc
.end
