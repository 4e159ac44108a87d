* clkgen.sp: clock generator phases, enable gating and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/clkgen.spice
.param vdd=1.8

* ---------------------------------------------------------------- supplies
* The generator has a supply of its own, so that the current leaves out the
* bench buffers.
vdd     vdd   0  {vdd}
vddc    vddc  0  {vdd}

* ---------------------------------------------------------------- clock
* 4 MHz, rising edge E0 at 100 ns
vclk    clksrc  0  pulse(0 {vdd} 99.75n 0.5n 0.5n 124.5n 250n)
xclka   clksrc 0 0 vdd vdd clkm  sky130_fd_sc_hd__inv_1
xclkb   clkm   0 0 vdd vdd clk   sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------- enable
* Enabled from E1 to E4 and from E5 to E6. The disable at E4 and the enable at
* E5 come 3 ns after the clock edge, the latest that the logic gives.
ven     ensrc  0  pwl(0 0 350.75n 0 351.25n {vdd} 1102.75n {vdd} 1103.25n 0 1352.75n 0 1353.25n {vdd} 1600.75n {vdd} 1601.25n 0)
xena    ensrc  0 0 vdd vdd enm   sky130_fd_sc_hd__inv_1
xenb    enm    0 0 vdd vdd en    sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- device under test
xdut    clk en c1 c1b c2 c2b p1 p1b p1d p1db p2 p2b p2d p2db vddc 0 clkgen

* ---------------------------------------------------------------- loads
* Switch gates of the integrator and CMFB, and the comparator clock on p1
cp1     p1    0  70f
cp1b    p1b   0  50f
cp1d    p1d   0  50f
cp1db   p1db  0  50f
cp2     p2    0  50f
cp2b    p2b   0  50f
cp2d    p2d   0  50f
cp2db   p2db  0  50f
cc1     c1    0  40f
cc1b    c1b   0  40f
cc2     c2    0  40f
cc2b    c2b   0  40f

.tran 0.2n 2170n

* ---------------------------------------------------------------- pulse counts and widths
* Each window holds one phase of one cycle. The area over vdd is the pulse
* width at half swing, so a lost, extra or cut pulse shows.
.param expected_pulses=4
.meas tran p1_area_0  integ v(p1) from=40n to=290n
.meas tran p1_area_1  integ v(p1) from=290n to=540n
.meas tran p1_area_2  integ v(p1) from=540n to=790n
.meas tran p1_area_3  integ v(p1) from=790n to=1040n
.meas tran p1_area_4  integ v(p1) from=1040n to=1290n
.meas tran p1_area_5  integ v(p1) from=1290n to=1540n
.meas tran p1_area_6  integ v(p1) from=1540n to=1790n
.meas tran p1_area_7  integ v(p1) from=1790n to=2040n
.meas tran p2_area_0  integ v(p2) from=165n to=415n
.meas tran p2_area_1  integ v(p2) from=415n to=665n
.meas tran p2_area_2  integ v(p2) from=665n to=915n
.meas tran p2_area_3  integ v(p2) from=915n to=1165n
.meas tran p2_area_4  integ v(p2) from=1165n to=1415n
.meas tran p2_area_5  integ v(p2) from=1415n to=1665n
.meas tran p2_area_6  integ v(p2) from=1665n to=1915n
.meas tran p2_area_7  integ v(p2) from=1915n to=2165n

.meas tran p1_count param='(p1_area_0 > 0.1n*vdd) + (p1_area_1 > 0.1n*vdd) + (p1_area_2 > 0.1n*vdd) + (p1_area_3 > 0.1n*vdd) + (p1_area_4 > 0.1n*vdd) + (p1_area_5 > 0.1n*vdd) + (p1_area_6 > 0.1n*vdd) + (p1_area_7 > 0.1n*vdd)'
.meas tran p2_count param='(p2_area_0 > 0.1n*vdd) + (p2_area_1 > 0.1n*vdd) + (p2_area_2 > 0.1n*vdd) + (p2_area_3 > 0.1n*vdd) + (p2_area_4 > 0.1n*vdd) + (p2_area_5 > 0.1n*vdd) + (p2_area_6 > 0.1n*vdd) + (p2_area_7 > 0.1n*vdd)'
.meas tran pulse_count_error param='abs(p1_count - expected_pulses) + abs(p2_count - expected_pulses)'
.meas tran p1_width_min_ns param='min(p1_area_1, min(p1_area_2, min(p1_area_3, p1_area_5)))*1e9/vdd'
.meas tran p2_width_min_ns param='min(p2_area_1, min(p2_area_2, min(p2_area_3, p2_area_5)))*1e9/vdd'

* ---------------------------------------------------------------- non-overlap
* A phase is off once its gate falls below 10 % and its complement rises above
* 90 % of the supply, and on once either has moved 10 %.
.meas tran p1d_off_2        when v(p1d)={0.1*vdd} fall=1 td=660n
.meas tran p1db_off_2       when v(p1db)={0.9*vdd} rise=1 td=660n
.meas tran p2_on_2          when v(p2)={0.1*vdd} rise=1 td=660n
.meas tran p2b_on_2         when v(p2b)={0.9*vdd} fall=1 td=660n
.meas tran gap12_2  param='min(p2_on_2, p2b_on_2) - max(p1d_off_2, p1db_off_2)'
.meas tran p1d_off_3        when v(p1d)={0.1*vdd} fall=1 td=910n
.meas tran p1db_off_3       when v(p1db)={0.9*vdd} rise=1 td=910n
.meas tran p2_on_3          when v(p2)={0.1*vdd} rise=1 td=910n
.meas tran p2b_on_3         when v(p2b)={0.9*vdd} fall=1 td=910n
.meas tran gap12_3  param='min(p2_on_3, p2b_on_3) - max(p1d_off_3, p1db_off_3)'
.meas tran p1d_off_5        when v(p1d)={0.1*vdd} fall=1 td=1410n
.meas tran p1db_off_5       when v(p1db)={0.9*vdd} rise=1 td=1410n
.meas tran p2_on_5          when v(p2)={0.1*vdd} rise=1 td=1410n
.meas tran p2b_on_5         when v(p2b)={0.9*vdd} fall=1 td=1410n
.meas tran gap12_5  param='min(p2_on_5, p2b_on_5) - max(p1d_off_5, p1db_off_5)'
.meas tran p2d_off_2        when v(p2d)={0.1*vdd} fall=1 td=540n
.meas tran p2db_off_2       when v(p2db)={0.9*vdd} rise=1 td=540n
.meas tran p1_on_2          when v(p1)={0.1*vdd} rise=1 td=540n
.meas tran p1b_on_2         when v(p1b)={0.9*vdd} fall=1 td=540n
.meas tran gap21_2  param='min(p1_on_2, p1b_on_2) - max(p2d_off_2, p2db_off_2)'
.meas tran p2d_off_3        when v(p2d)={0.1*vdd} fall=1 td=790n
.meas tran p2db_off_3       when v(p2db)={0.9*vdd} rise=1 td=790n
.meas tran p1_on_3          when v(p1)={0.1*vdd} rise=1 td=790n
.meas tran p1b_on_3         when v(p1b)={0.9*vdd} fall=1 td=790n
.meas tran gap21_3  param='min(p1_on_3, p1b_on_3) - max(p2d_off_3, p2db_off_3)'
.meas tran c1_off           when v(c1)={0.1*vdd} fall=1 td=660n
.meas tran c1b_off          when v(c1b)={0.9*vdd} rise=1 td=660n
.meas tran c2_on            when v(c2)={0.1*vdd} rise=1 td=660n
.meas tran c2b_on           when v(c2b)={0.9*vdd} fall=1 td=660n
.meas tran gapc12 param='min(c2_on, c2b_on) - max(c1_off, c1b_off)'
.meas tran c2_off           when v(c2)={0.1*vdd} fall=1 td=790n
.meas tran c2b_off          when v(c2b)={0.9*vdd} rise=1 td=790n
.meas tran c1_on            when v(c1)={0.1*vdd} rise=1 td=790n
.meas tran c1b_on           when v(c1b)={0.9*vdd} fall=1 td=790n
.meas tran gapc21 param='min(c1_on, c1b_on) - max(c2_off, c2b_off)'
.meas tran gap_min_ns param='min(gap12_2, min(gap12_3, min(gap12_5, min(gap21_2, min(gap21_3, min(gapc12, gapc21))))))*1e9'

* ---------------------------------------------------------------- delayed phases
* Delay of each delayed phase behind its phase at half swing, on the true and
* the complement edge.
.meas tran p1_fall_2        when v(p1)={0.5*vdd} fall=1 td=660n
.meas tran p1b_rise_2       when v(p1b)={0.5*vdd} rise=1 td=660n
.meas tran p1d_fall_2       when v(p1d)={0.5*vdd} fall=1 td=660n
.meas tran p1db_rise_2      when v(p1db)={0.5*vdd} rise=1 td=660n
.meas tran delay1_2  param='min(p1d_fall_2 - p1_fall_2, p1db_rise_2 - p1b_rise_2)'
.meas tran p2_fall_2        when v(p2)={0.5*vdd} fall=1 td=790n
.meas tran p2b_rise_2       when v(p2b)={0.5*vdd} rise=1 td=790n
.meas tran p2d_fall_2       when v(p2d)={0.5*vdd} fall=1 td=790n
.meas tran p2db_rise_2      when v(p2db)={0.5*vdd} rise=1 td=790n
.meas tran delay2_2  param='min(p2d_fall_2 - p2_fall_2, p2db_rise_2 - p2b_rise_2)'
.meas tran p1_fall_3        when v(p1)={0.5*vdd} fall=1 td=910n
.meas tran p1b_rise_3       when v(p1b)={0.5*vdd} rise=1 td=910n
.meas tran p1d_fall_3       when v(p1d)={0.5*vdd} fall=1 td=910n
.meas tran p1db_rise_3      when v(p1db)={0.5*vdd} rise=1 td=910n
.meas tran delay1_3  param='min(p1d_fall_3 - p1_fall_3, p1db_rise_3 - p1b_rise_3)'
.meas tran p2_fall_3        when v(p2)={0.5*vdd} fall=1 td=1040n
.meas tran p2b_rise_3       when v(p2b)={0.5*vdd} rise=1 td=1040n
.meas tran p2d_fall_3       when v(p2d)={0.5*vdd} fall=1 td=1040n
.meas tran p2db_rise_3      when v(p2db)={0.5*vdd} rise=1 td=1040n
.meas tran delay2_3  param='min(p2d_fall_3 - p2_fall_3, p2db_rise_3 - p2b_rise_3)'
.meas tran p1_fall_5        when v(p1)={0.5*vdd} fall=1 td=1410n
.meas tran p1b_rise_5       when v(p1b)={0.5*vdd} rise=1 td=1410n
.meas tran p1d_fall_5       when v(p1d)={0.5*vdd} fall=1 td=1410n
.meas tran p1db_rise_5      when v(p1db)={0.5*vdd} rise=1 td=1410n
.meas tran delay1_5  param='min(p1d_fall_5 - p1_fall_5, p1db_rise_5 - p1b_rise_5)'
.meas tran p2_fall_5        when v(p2)={0.5*vdd} fall=1 td=1540n
.meas tran p2b_rise_5       when v(p2b)={0.5*vdd} rise=1 td=1540n
.meas tran p2d_fall_5       when v(p2d)={0.5*vdd} fall=1 td=1540n
.meas tran p2db_rise_5      when v(p2db)={0.5*vdd} rise=1 td=1540n
.meas tran delay2_5  param='min(p2d_fall_5 - p2_fall_5, p2db_rise_5 - p2b_rise_5)'
.meas tran p1d_delay_ns param='min(delay1_2, min(delay1_3, delay1_5))*1e9'
.meas tran p2d_delay_ns param='min(delay2_2, min(delay2_3, delay2_5))*1e9'
.meas tran skew_max_ns param='max(abs(p1b_rise_2 - p1_fall_2), max(abs(p1db_rise_2 - p1d_fall_2), max(abs(p2b_rise_2 - p2_fall_2), max(abs(p2db_rise_2 - p2d_fall_2), max(abs(p1b_rise_3 - p1_fall_3), max(abs(p1db_rise_3 - p1d_fall_3), max(abs(p2b_rise_3 - p2_fall_3), max(abs(p2db_rise_3 - p2d_fall_3), max(abs(p1b_rise_5 - p1_fall_5), max(abs(p1db_rise_5 - p1d_fall_5), max(abs(p2b_rise_5 - p2_fall_5), abs(p2db_rise_5 - p2d_fall_5))))))))))))*1e9'

* ---------------------------------------------------------------- edges and latency
* Rise and fall times from 10 to 90 % in cycle 2. p1 must rise after the
* enable settles, so its delay behind the clock is printed.
.meas tran c1_tr trig v(c1) val={0.1*vdd} rise=1 td=540n targ v(c1) val={0.9*vdd} rise=1 td=540n
.meas tran c1_tf trig v(c1) val={0.9*vdd} fall=1 td=540n targ v(c1) val={0.1*vdd} fall=1 td=540n
.meas tran c1b_tr trig v(c1b) val={0.1*vdd} rise=1 td=540n targ v(c1b) val={0.9*vdd} rise=1 td=540n
.meas tran c1b_tf trig v(c1b) val={0.9*vdd} fall=1 td=540n targ v(c1b) val={0.1*vdd} fall=1 td=540n
.meas tran c2_tr trig v(c2) val={0.1*vdd} rise=1 td=540n targ v(c2) val={0.9*vdd} rise=1 td=540n
.meas tran c2_tf trig v(c2) val={0.9*vdd} fall=1 td=540n targ v(c2) val={0.1*vdd} fall=1 td=540n
.meas tran c2b_tr trig v(c2b) val={0.1*vdd} rise=1 td=540n targ v(c2b) val={0.9*vdd} rise=1 td=540n
.meas tran c2b_tf trig v(c2b) val={0.9*vdd} fall=1 td=540n targ v(c2b) val={0.1*vdd} fall=1 td=540n
.meas tran p1_tr trig v(p1) val={0.1*vdd} rise=1 td=540n targ v(p1) val={0.9*vdd} rise=1 td=540n
.meas tran p1_tf trig v(p1) val={0.9*vdd} fall=1 td=540n targ v(p1) val={0.1*vdd} fall=1 td=540n
.meas tran p1b_tr trig v(p1b) val={0.1*vdd} rise=1 td=540n targ v(p1b) val={0.9*vdd} rise=1 td=540n
.meas tran p1b_tf trig v(p1b) val={0.9*vdd} fall=1 td=540n targ v(p1b) val={0.1*vdd} fall=1 td=540n
.meas tran p1d_tr trig v(p1d) val={0.1*vdd} rise=1 td=540n targ v(p1d) val={0.9*vdd} rise=1 td=540n
.meas tran p1d_tf trig v(p1d) val={0.9*vdd} fall=1 td=540n targ v(p1d) val={0.1*vdd} fall=1 td=540n
.meas tran p1db_tr trig v(p1db) val={0.1*vdd} rise=1 td=540n targ v(p1db) val={0.9*vdd} rise=1 td=540n
.meas tran p1db_tf trig v(p1db) val={0.9*vdd} fall=1 td=540n targ v(p1db) val={0.1*vdd} fall=1 td=540n
.meas tran p2_tr trig v(p2) val={0.1*vdd} rise=1 td=540n targ v(p2) val={0.9*vdd} rise=1 td=540n
.meas tran p2_tf trig v(p2) val={0.9*vdd} fall=1 td=540n targ v(p2) val={0.1*vdd} fall=1 td=540n
.meas tran p2b_tr trig v(p2b) val={0.1*vdd} rise=1 td=540n targ v(p2b) val={0.9*vdd} rise=1 td=540n
.meas tran p2b_tf trig v(p2b) val={0.9*vdd} fall=1 td=540n targ v(p2b) val={0.1*vdd} fall=1 td=540n
.meas tran p2d_tr trig v(p2d) val={0.1*vdd} rise=1 td=540n targ v(p2d) val={0.9*vdd} rise=1 td=540n
.meas tran p2d_tf trig v(p2d) val={0.9*vdd} fall=1 td=540n targ v(p2d) val={0.1*vdd} fall=1 td=540n
.meas tran p2db_tr trig v(p2db) val={0.1*vdd} rise=1 td=540n targ v(p2db) val={0.9*vdd} rise=1 td=540n
.meas tran p2db_tf trig v(p2db) val={0.9*vdd} fall=1 td=540n targ v(p2db) val={0.1*vdd} fall=1 td=540n
.meas tran edge_max_ns param='max(c1_tr, max(c1_tf, max(c1b_tr, max(c1b_tf, max(c2_tr, max(c2_tf, max(c2b_tr, max(c2b_tf, max(p1_tr, max(p1_tf, max(p1b_tr, max(p1b_tf, max(p1d_tr, max(p1d_tf, max(p1db_tr, max(p1db_tf, max(p2_tr, max(p2_tf, max(p2b_tr, max(p2b_tf, max(p2d_tr, max(p2d_tf, max(p2db_tr, p2db_tf)))))))))))))))))))))))*1e9'
.meas tran p1_latency trig v(clk) val={0.5*vdd} rise=1 td=595n targ v(p1) val={0.5*vdd} rise=1 td=595n
.meas tran p1_latency_ns param='p1_latency*1e9'

* ---------------------------------------------------------------- supply current
* Enabled over cycles 1 to 3, and with only c1 and c2 running after cycle 6
.meas tran idd_avg avg i(vddc) from=350n to=1100n
.meas tran idle_avg avg i(vddc) from=1620n to=2100n
.meas tran idd_ua param='-idd_avg*1e6'
.meas tran idd_idle_ua param='-idle_avg*1e6'
.end
