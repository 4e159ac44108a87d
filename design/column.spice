* ---------------------------------------------------------------- column.spice
* One akecds column: CDS amplifier, modulator and logic

.include bias.spice
.include csload.spice
.include ota.spice
.include cds_amp.spice
.include integrator.spice
.include fbdac.spice
.include comparator.spice
.include clkgen.spice

.subckt column pix clk rst_n start len1 len0 slow_cds ibias vrefp vrefn vcm
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done rowrst rowtx vdd vss

* ---------------------------------------------------------------- bias and line load
xbias   ibias vbl vbn vbp vcn vcp vdd vss  bias
xload   pix vbl vss                       csload

* ---------------------------------------------------------------- CDS amplifier
xcds    pix vcm az azb sin sinb cdsp cdsn c1 c1b c2 c2b vbn vbp vcn vcp vdd vss  cds_amp

* ---------------------------------------------------------------- modulator
* The integrator's CMFB phases are swapped, so its OTA refreshes in p1, where
* the summing node floats and the kick moves no charge. Refreshed in p2, the
* kick was still unsettled at the end of p2 at the slow corners and left a
* leak proportional to the integrator state.
xint    cdsp cdsn dacap dacan dacbp dacbn intp intn p1 p1b p1d p1db p2 p2b p2d p2db
+       int_rst int_rstb vcm c2 c2b c1 c1b vbn vbp vcn vcp vdd vss  integrator
xcmp    intp intn p1 q qb vdd vss  comparator
xdac    qr qrb half vrefp vrefn vcm dacap dacan dacbp dacbn vdd vss  fbdac
xclk    clk conv c1 c1b c2 c2b p1 p1b p1d p1db p2 p2b p2d p2db vdd vss  clkgen

* ---------------------------------------------------------------- estimated wire loads
* The column is a tall strip at the pixel pitch, so the lines that run its
* height carry about 0.2 fF/um over 400 um.
cw_clk     clk    vss  80f
cw_vcm     vcm    vss  80f
cw_vrefp   vrefp  vss  80f
cw_vrefn   vrefn  vss  80f
cw_cdsp    cdsp   vss  10f
cw_cdsn    cdsn   vss  10f
cw_intp    intp   vss  10f
cw_intn    intn   vss  10f
cw_q       q      vss  10f

* ---------------------------------------------------------------- logic inputs
* The bridge has one threshold, because a level between two thresholds is
* unknown to the logic, and a 1-x-0 edge is two edges to Verilog.
xbuf_clk    clk     vss vss vdd vdd clk_l    sky130_fd_sc_hd__buf_1
xbuf_q      q       vss vss vdd vdd q_l      sky130_fd_sc_hd__buf_1

aadc [clk_l rst_n start len1 len0 slow_cds q_l] [dclk drst dstart dlen1 dlen0 dslow dq] logic_in
.model logic_in adc_bridge in_low=0.8 in_high=0.8 rise_delay=50p fall_delay=50p

* ---------------------------------------------------------------- logic
* One input and one output vector, in the port order of column_cosim.
alogic [dclk drst dstart dlen1 dlen0 dslow dq]
+      [ddecision drowrst drowtx daz dsin dint_rst dconv dhalf ddone dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] column_logic
.model column_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_cosim.vvp"] delay=100p

* ---------------------------------------------------------------- logic outputs
* The result and done leave the column for the digital periphery without a
* driver of their own.
adac [ddecision drowrst drowtx daz dsin dint_rst dconv dhalf ddone dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+    [decision_l rowrst_l rowtx_l az_l sin_l int_rst_l conv_l half_l done d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

xdrv_az      az_l       vss vss vdd vdd az        sky130_fd_sc_hd__buf_2
xdrv_azb     az_l       vss vss vdd vdd azb       sky130_fd_sc_hd__inv_2
xdrv_sin     sin_l      vss vss vdd vdd sin       sky130_fd_sc_hd__buf_2
xdrv_sinb    sin_l      vss vss vdd vdd sinb      sky130_fd_sc_hd__inv_2
xdrv_rst     int_rst_l  vss vss vdd vdd int_rst   sky130_fd_sc_hd__buf_2
xdrv_rstb    int_rst_l  vss vss vdd vdd int_rstb  sky130_fd_sc_hd__inv_2
xdrv_conv    conv_l     vss vss vdd vdd conv      sky130_fd_sc_hd__buf_1
xdrv_half    half_l     vss vss vdd vdd half      sky130_fd_sc_hd__buf_1
xdrv_rowrst  rowrst_l   vss vss vdd vdd rowrst    sky130_fd_sc_hd__buf_2
xdrv_rowtx   rowtx_l    vss vss vdd vdd rowtx     sky130_fd_sc_hd__buf_2

* The feedback DAC takes the decision that the counter counted, registered on
* the falling edge before p2, so a late decision cannot differ between them.
xdrv_qr      decision_l vss vss vdd vdd qr        sky130_fd_sc_hd__buf_1
xdrv_qrb     decision_l vss vss vdd vdd qrb       sky130_fd_sc_hd__inv_1

.ends column
