* comparator.sp: decisions, decision time, offset, kickback and current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/comparator.spice
.param vdd=1.8

* ---------------------------------------------------------------- supplies
vdd      vdd   0  {vdd}
vddc     vddc  0  {vdd}

* ---------------------------------------------------------------- clock
* p1 as the clock generator gives it, 5 ns after each 4 MHz edge
vclk     clksrc 0  pulse(0 {vdd} 104.75n 0.5n 0.5n 114.5n 250n)
xclka    clksrc 0 0 vdd vdd clkm  sky130_fd_sc_hd__inv_1
xclkb    clkm   0 0 vdd vdd clk   sky130_fd_sc_hd__inv_4

* ---------------------------------------------------------------- inputs
* Common mode 0.8 V. Each side comes through 10 kOhm with 1 pF to ground, a
* stand-in for the integrator output. The difference changes 5 ns after the
* clock falls and holds 12 time constants before the next decision.
* Cycles 0 to 8 take -250, +1, -1, +1, -250, +250, -1, +1, -1 mV. From E9 the
* difference ramps from -9.5 to +10.5 mV and back, 1 mV a cycle, so that
* no decision falls on a whole millivolt. hdiff is half the difference.
vdiff    hdiff 0  pwl(0 -0.125 225n -0.125 226n 0.0005 475n 0.0005 476n -0.0005 725n -0.0005 726n 0.0005 975n 0.0005 976n -0.125 1225n -0.125 1226n 0.125 1475n 0.125 1476n -0.0005 1725n -0.0005 1726n 0.0005 1975n 0.0005 1976n -0.0005 2225n -0.0005 2226n -0.00475 2350n -0.00475 7350n 0.00525 12350n -0.00475)
ecp      srcp  vcmsrc  hdiff 0  1
ecn      srcn  vcmsrc  hdiff 0  -1
vcm      vcmsrc 0  0.8
rinp     srcp  inp  10k
rinn     srcn  inn  10k
cinp     inp   0    1p
cinn     inn   0    1p

* ---------------------------------------------------------------- device under test
xdut     inp inn clk q qb vddc 0 comparator

* ---------------------------------------------------------------- loads
* Feedback switch logic, the buffer to the logic and wire on each output
xlq      q     0 0 0 vdd vdd ldq   sky130_fd_sc_hd__nor2_1
xlqb     qb    0 0 0 vdd vdd ldqb  sky130_fd_sc_hd__nor2_1
xbq      q     0 0 vdd vdd bq     sky130_fd_sc_hd__buf_2
xbqb     qb    0 0 vdd vdd bqb    sky130_fd_sc_hd__buf_2
cwq      q     0  10f
cwqb     qb    0  10f

* A 1 mV decision rests on a few picoseconds of regeneration. With the default
* reltol the time step let the last decision move the next one by several mV,
* so the tolerance is tightened.
.option reltol=1e-4
.tran 0.2n 12350n

* ---------------------------------------------------------------- decisions
* q and qb must sit at full levels late in the evaluation and again at the
* end of the reset phase, where the latch holds them.
.meas tran q_eval_0  find v(q)  at=200n
.meas tran qb_eval_0  find v(qb) at=200n
.meas tran q_hold_0  find v(q)  at=345n
.meas tran qb_hold_0  find v(qb) at=345n
.meas tran q_eval_1  find v(q)  at=450n
.meas tran qb_eval_1  find v(qb) at=450n
.meas tran q_hold_1  find v(q)  at=595n
.meas tran qb_hold_1  find v(qb) at=595n
.meas tran q_eval_2  find v(q)  at=700n
.meas tran qb_eval_2  find v(qb) at=700n
.meas tran q_hold_2  find v(q)  at=845n
.meas tran qb_hold_2  find v(qb) at=845n
.meas tran q_eval_3  find v(q)  at=950n
.meas tran qb_eval_3  find v(qb) at=950n
.meas tran q_hold_3  find v(q)  at=1095n
.meas tran qb_hold_3  find v(qb) at=1095n
.meas tran q_eval_4  find v(q)  at=1200n
.meas tran qb_eval_4  find v(qb) at=1200n
.meas tran q_hold_4  find v(q)  at=1345n
.meas tran qb_hold_4  find v(qb) at=1345n
.meas tran q_eval_5  find v(q)  at=1450n
.meas tran qb_eval_5  find v(qb) at=1450n
.meas tran q_hold_5  find v(q)  at=1595n
.meas tran qb_hold_5  find v(qb) at=1595n
.meas tran q_eval_6  find v(q)  at=1700n
.meas tran qb_eval_6  find v(qb) at=1700n
.meas tran q_hold_6  find v(q)  at=1845n
.meas tran qb_hold_6  find v(qb) at=1845n
.meas tran q_eval_7  find v(q)  at=1950n
.meas tran qb_eval_7  find v(qb) at=1950n
.meas tran q_hold_7  find v(q)  at=2095n
.meas tran qb_hold_7  find v(qb) at=2095n
.meas tran q_eval_8  find v(q)  at=2200n
.meas tran qb_eval_8  find v(qb) at=2200n
.meas tran q_hold_8  find v(q)  at=2345n
.meas tran qb_hold_8  find v(qb) at=2345n
.meas tran wrong_decisions param='(q_eval_0 > 0.1*vdd) + (qb_eval_0 < 0.9*vdd) + (q_hold_0 > 0.1*vdd) + (qb_hold_0 < 0.9*vdd) + (q_eval_1 < 0.9*vdd) + (qb_eval_1 > 0.1*vdd) + (q_hold_1 < 0.9*vdd) + (qb_hold_1 > 0.1*vdd) + (q_eval_2 > 0.1*vdd) + (qb_eval_2 < 0.9*vdd) + (q_hold_2 > 0.1*vdd) + (qb_hold_2 < 0.9*vdd) + (q_eval_3 < 0.9*vdd) + (qb_eval_3 > 0.1*vdd) + (q_hold_3 < 0.9*vdd) + (qb_hold_3 > 0.1*vdd) + (q_eval_4 > 0.1*vdd) + (qb_eval_4 < 0.9*vdd) + (q_hold_4 > 0.1*vdd) + (qb_hold_4 < 0.9*vdd) + (q_eval_5 < 0.9*vdd) + (qb_eval_5 > 0.1*vdd) + (q_hold_5 < 0.9*vdd) + (qb_hold_5 > 0.1*vdd) + (q_eval_6 > 0.1*vdd) + (qb_eval_6 < 0.9*vdd) + (q_hold_6 > 0.1*vdd) + (qb_hold_6 < 0.9*vdd) + (q_eval_7 < 0.9*vdd) + (qb_eval_7 > 0.1*vdd) + (q_hold_7 < 0.9*vdd) + (qb_hold_7 > 0.1*vdd) + (q_eval_8 > 0.1*vdd) + (qb_eval_8 < 0.9*vdd) + (q_hold_8 > 0.1*vdd) + (qb_hold_8 < 0.9*vdd)'

* ---------------------------------------------------------------- decision time
* From the clock edge until q and qb are both within 10 % of the supply of
* their final levels. Every decision flips the outputs, so each one is timed.
.meas tran clk_rise_1  when v(clk)={0.5*vdd} rise=1 td=350n
.meas tran q_done_1  when v(q)={0.9*vdd} rise=1 td=350n
.meas tran qb_done_1  when v(qb)={0.1*vdd} fall=1 td=350n
.meas tran decide_1  param='max(q_done_1, qb_done_1) - clk_rise_1'
.meas tran clk_rise_2  when v(clk)={0.5*vdd} rise=1 td=600n
.meas tran q_done_2  when v(q)={0.1*vdd} fall=1 td=600n
.meas tran qb_done_2  when v(qb)={0.9*vdd} rise=1 td=600n
.meas tran decide_2  param='max(q_done_2, qb_done_2) - clk_rise_2'
.meas tran clk_rise_3  when v(clk)={0.5*vdd} rise=1 td=850n
.meas tran q_done_3  when v(q)={0.9*vdd} rise=1 td=850n
.meas tran qb_done_3  when v(qb)={0.1*vdd} fall=1 td=850n
.meas tran decide_3  param='max(q_done_3, qb_done_3) - clk_rise_3'
.meas tran clk_rise_4  when v(clk)={0.5*vdd} rise=1 td=1100n
.meas tran q_done_4  when v(q)={0.1*vdd} fall=1 td=1100n
.meas tran qb_done_4  when v(qb)={0.9*vdd} rise=1 td=1100n
.meas tran decide_4  param='max(q_done_4, qb_done_4) - clk_rise_4'
.meas tran clk_rise_5  when v(clk)={0.5*vdd} rise=1 td=1350n
.meas tran q_done_5  when v(q)={0.9*vdd} rise=1 td=1350n
.meas tran qb_done_5  when v(qb)={0.1*vdd} fall=1 td=1350n
.meas tran decide_5  param='max(q_done_5, qb_done_5) - clk_rise_5'
.meas tran clk_rise_6  when v(clk)={0.5*vdd} rise=1 td=1600n
.meas tran q_done_6  when v(q)={0.1*vdd} fall=1 td=1600n
.meas tran qb_done_6  when v(qb)={0.9*vdd} rise=1 td=1600n
.meas tran decide_6  param='max(q_done_6, qb_done_6) - clk_rise_6'
.meas tran clk_rise_7  when v(clk)={0.5*vdd} rise=1 td=1850n
.meas tran q_done_7  when v(q)={0.9*vdd} rise=1 td=1850n
.meas tran qb_done_7  when v(qb)={0.1*vdd} fall=1 td=1850n
.meas tran decide_7  param='max(q_done_7, qb_done_7) - clk_rise_7'
.meas tran clk_rise_8  when v(clk)={0.5*vdd} rise=1 td=2100n
.meas tran q_done_8  when v(q)={0.1*vdd} fall=1 td=2100n
.meas tran qb_done_8  when v(qb)={0.9*vdd} rise=1 td=2100n
.meas tran decide_8  param='max(q_done_8, qb_done_8) - clk_rise_8'
.meas tran decision_ns param='max(decide_1, max(decide_2, max(decide_3, max(decide_4, max(decide_5, max(decide_6, max(decide_7, decide_8)))))))*1e9'
.meas tran decision_1mv_ns param='max(decide_1, max(decide_2, max(decide_3, max(decide_6, max(decide_7, decide_8)))))*1e9'
.meas tran decision_250mv_ns param='max(decide_4, decide_5)*1e9'

* ---------------------------------------------------------------- offset
* The input at the first flip on each ramp. Their mean cancels the step of
* the ramp between decisions, and their difference is one step when the
* comparator has no memory.
.meas tran flip_up   find par('v(srcp) - v(srcn)') when v(q)={0.5*vdd} rise=1 td=2350n
.meas tran flip_down find par('v(srcp) - v(srcn)') when v(q)={0.5*vdd} fall=1 td=7350n
.meas tran offset_mv param='(flip_up + flip_down)*0.5e3'
.meas tran hysteresis_mv param='(flip_up - flip_down)*1e3'

* ---------------------------------------------------------------- kickback
* Peak disturbance at the inputs over the ramps, single-ended and differential
.meas tran kick_high    max par('v(inp) - v(srcp)') from=2350n to=12350n
.meas tran kick_low     min par('v(inp) - v(srcp)') from=2350n to=12350n
.meas tran kick_dhigh   max par('v(inp) - v(inn) - v(srcp) + v(srcn)') from=2350n to=12350n
.meas tran kick_dlow    min par('v(inp) - v(inn) - v(srcp) + v(srcn)') from=2350n to=12350n
.meas tran kickback_mv  param='max(kick_high, -kick_low)*1e3'
.meas tran kickback_diff_mv param='max(kick_dhigh, -kick_dlow)*1e3'

* ---------------------------------------------------------------- supply current
* One decision a cycle over the ramps
.meas tran idd_avg avg i(vddc) from=2350n to=12350n
.meas tran idd_ua param='-idd_avg*1e6'
.end
