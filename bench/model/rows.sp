* rows.sp: CDS rig rows at 50, 95 and 5 % of full scale with set decisions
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

* ---------------------------------------------------------------- row timing
* The sequence of the logic, row after row with start held high. cycle_a and
* cycle_s must equal AZ_OPEN and SIN_OPEN in rtl/column_logic.sv. Row r starts
* with the rising clock edge at row_r, and cycle c of a row is the clock
* period that begins c - 1 periods later. The first row starts 4 us into the
* run, after the pixel reset, and its held output agrees within 5 uV with one
* that starts at 8 us, as the conversion benches do.
.param cycle_a=10 cycle_s=22 cycles=16
.param period={clock_period}
.param row={(cycles + cycle_s + 2) * period}
.param row_0={4u + period / 2}
.param row_1={row_0 + row}
.param row_2={row_1 + row}
.param run_end={row_2 + row + 1.5 * period}

* ---------------------------------------------------------------- pixel, line, bias
vlevel   level  0  pwl(0 0.50 {row_1+50n} 0.50 {row_1+150n} 0.95 {row_2+50n} 0.95 {row_2+150n} 0.05)
xpixel   pix rowrst rowtx level vdd 0  pixel
xload    pix vbl 0  csload
xbias    ibias vbl vbn vbp vcn vcp vdd 0  bias

* ---------------------------------------------------------------- controls
* Rising-edge controls move 1 ns after the clock edge and the sampling
* switches 1 ns after the falling edge, as the logic drives them. rowrst opens
* the run with a pixel reset, so the diffusion starts at its reset level.
.subckt phase in out outb vdd
xa in   0 0 vdd vdd outb sky130_fd_sc_hd__inv_2
xb outb 0 0 vdd vdd out  sky130_fd_sc_hd__inv_2
.ends

.param e1=1n e2=1.5n
.param az_0={row_0 + (cycle_a - 0.5) * period} az_1={row_1 + (cycle_a - 0.5) * period} az_2={row_2 + (cycle_a - 0.5) * period}
.param sin_0={row_0 + (cycle_s - 0.5) * period} sin_1={row_1 + (cycle_s - 0.5) * period} sin_2={row_2 + (cycle_s - 0.5) * period}
.param tx_0={row_0 + cycle_a * period} tx_1={row_1 + cycle_a * period} tx_2={row_2 + cycle_a * period}
.param conv_0={row_0 + cycle_s * period} conv_1={row_1 + cycle_s * period} conv_2={row_2 + cycle_s * period}
.param close_1={row_1 + period / 2} close_2={row_2 + period / 2}

vrowrst  rowrst_s  0  pwl(0 {vdd} 1u {vdd} {1u+0.5n} 0
+                        {row_0+e1} 0 {row_0+e2} {vdd} {row_0+3*period+e1} {vdd} {row_0+3*period+e2} 0
+                        {row_1+e1} 0 {row_1+e2} {vdd} {row_1+3*period+e1} {vdd} {row_1+3*period+e2} 0
+                        {row_2+e1} 0 {row_2+e2} {vdd} {row_2+3*period+e1} {vdd} {row_2+3*period+e2} 0)
vrowtx   rowtx_s   0  pwl(0 0
+                        {tx_0+e1} 0 {tx_0+e2} {vdd} {tx_0+5*period+e1} {vdd} {tx_0+5*period+e2} 0
+                        {tx_1+e1} 0 {tx_1+e2} {vdd} {tx_1+5*period+e1} {vdd} {tx_1+5*period+e2} 0
+                        {tx_2+e1} 0 {tx_2+e2} {vdd} {tx_2+5*period+e1} {vdd} {tx_2+5*period+e2} 0)
vaz      az_s      0  pwl(0 {vdd}
+                        {az_0+e1} {vdd} {az_0+e2} 0 {close_1+e1} 0 {close_1+e2} {vdd}
+                        {az_1+e1} {vdd} {az_1+e2} 0 {close_2+e1} 0 {close_2+e2} {vdd}
+                        {az_2+e1} {vdd} {az_2+e2} 0)
vsin     sin_s     0  pwl(0 {vdd}
+                        {sin_0+e1} {vdd} {sin_0+e2} 0 {close_1+e1} 0 {close_1+e2} {vdd}
+                        {sin_1+e1} {vdd} {sin_1+e2} 0 {close_2+e1} 0 {close_2+e2} {vdd}
+                        {sin_2+e1} {vdd} {sin_2+e2} 0)
vrst     rst_s     0  pwl(0 {vdd}
+                        {conv_0+e1} {vdd} {conv_0+e2} 0 {row_1+e1} 0 {row_1+e2} {vdd}
+                        {conv_1+e1} {vdd} {conv_1+e2} 0 {row_2+e1} 0 {row_2+e2} {vdd}
+                        {conv_2+e1} {vdd} {conv_2+e2} 0 {row_2+row+e1} 0 {row_2+row+e2} {vdd})
vconv    conv_s    0  pwl(0 0
+                        {conv_0+e1} 0 {conv_0+e2} {vdd} {row_1-period+e1} {vdd} {row_1-period+e2} 0
+                        {conv_1+e1} 0 {conv_1+e2} {vdd} {row_2-period+e1} {vdd} {row_2-period+e2} 0
+                        {conv_2+e1} 0 {conv_2+e2} {vdd} {row_2+row-period+e1} {vdd} {row_2+row-period+e2} 0)
vhalf    half_s    0  pwl(0 0
+                        {conv_0+e1} 0 {conv_0+e2} {vdd} {conv_0+period+e1} {vdd} {conv_0+period+e2} 0
+                        {conv_1+e1} 0 {conv_1+e2} {vdd} {conv_1+period+e1} {vdd} {conv_1+period+e2} 0
+                        {conv_2+e1} 0 {conv_2+e2} {vdd} {conv_2+period+e1} {vdd} {conv_2+period+e2} 0)

* ---------------------------------------------------------------- decisions
* The decision of conversion cycle j (1 to 16) is registered on the falling
* edge that ends its p1 and holds through its p2 and the next p1, as the logic's decision
* register gives it. The patterns take the integrator to about a full step
* either side of zero and give each level its own steps:
*   50 %  0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0
*   95 %  1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1
*    5 %  0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0
.param q_0={conv_0 + 0.5 * period} q_1={conv_1 + 0.5 * period} q_2={conv_2 + 0.5 * period}
vq       q_s       0  pwl(0 0
+                        {q_0+3*period+e1} 0 {q_0+3*period+e2} {vdd} {q_0+7*period+e1} {vdd} {q_0+7*period+e2} 0
+                        {q_0+11*period+e1} 0 {q_0+11*period+e2} {vdd} {q_0+15*period+e1} {vdd} {q_0+15*period+e2} 0
+                        {q_1+period+e1} 0 {q_1+period+e2} {vdd} {q_1+9*period+e1} {vdd} {q_1+9*period+e2} 0
+                        {q_1+10*period+e1} 0 {q_1+10*period+e2} {vdd} {q_1+17*period+e1} {vdd} {q_1+17*period+e2} 0
+                        {q_2+9*period+e1} 0 {q_2+9*period+e2} {vdd} {q_2+10*period+e1} {vdd} {q_2+10*period+e2} 0)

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
