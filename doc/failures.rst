========================
akecds design failures
========================

Each failure met while the first cut was built is kept here with its cause and its fix, block by block.

1. OTA and bias
===============

1.1 Mirror ratios off by up to 57 %
   A narrow bias diode (W = 1, L = 8) fed wide and multi-finger OTA devices, and the SKY130 bins and
   narrow-width effects differ even at equal finger width, so the tail drew 10 uA instead of 6.5. Every
   mirrored device is now one unit device, repeated, or the same unit with mult.

1.2 Sinks in triode
   A single 0.42/4 diode for vcn left the sink drains at 70 mV and the outputs stuck at 0.6 V. vcn now comes
   from a cascode replica diode stacked on a wide lvt diode, which puts the sink drains near 0.3 V.

1.3 DC gain of 71.5 dB at tt
   The narrow PMOS current-source units sat near the knee (Vsd 0.28 V against a vdsat of 0.22 V). They were
   widened to 3/4 with nf = 2, the input length went to 2 um and the cascode biases were retuned.

1.4 Integrator p1 phase margin of 64 degrees
   The fold-node capacitance set it, and an L = 1.5 cascode cost 6 degrees. The cascode is L = 1 with W = 32,
   and a 3 by 3 um MIM load sits on each output.

1.5 Swing gain of 58.8 dB at ss_hot
   The PMOS cascode was squeezed at 1.05 V of output. The cascode was widened, the NMOS units became 2/8 and
   the vcp diode was retuned.

1.6 Geometries with no usable model
   nfet_01v8 0.42/20 fails the BSIM4 check at ss (negative Pclm), pfet_01v8 W = 4 nf = 2 L = 4 fails at tt
   (negative Vsat) and nfet_01v8 L = 24 has no bin. These sizes are not used.

1.7 Slow, rough start-up
   vbp followed the supply ramp and its 0.5 uA pull-down needed about 7 us, so the OTA outputs sat at 0 V and
   then overshot. vbp now has a 1 uA branch and no decoupling capacitor.

1.8 Output common mode up to 41 mV from VCM
   The switched-capacitor CMFB sensed the outputs on 50 fF against about 1 pF of CMFB gate, so its loop gain
   was low, and it refreshed its capacitors to vbn, which is not the gate level that balances the output
   branch, so the common mode moved with the signal and the state. The CMFB gate is now 8 units of 1/4
   (170 fF) on 170 fF sense capacitors refreshed by 55 fF, the fixed sinks carry 0.5 uA so that most of the
   sink is under control, and the refresh level cmref comes from a copy of one output branch at an eighth of
   its current with a CMFB unit as its diode. tb_ota then reads 0.5 mV of common-mode error and recovers
   from a 51 mV common-mode kick in 69 ns. The 3 by 3 um output loads of 1.4 were removed; the integrator p1
   phase margin is 72.6 degrees at tt without them.

1.9 Bias settling in 10 us after the supply ramp
   vbn rose only as fast as the external current charged the gates of every mirror, and the OTA outputs sat
   at a rail meanwhile. A start-up branch, held on by a 400 fF MIM capacitor to vdd while the supply ramps,
   drives 4 uA into vbn and pulls vbp and vcp down until vbn turns its own discharge device on. tb_bias now
   settles in 1.4 us and the start-up bench in 9.9 us at tt.

2. Comparator, clock generator and feedback switches
====================================================

2.1 Leaky delay cell
   sky130_fd_sc_hd__dlygate4sd3_1 draws 0.4 uA per cell with its pfet off at ss and 85 C, from its
   pfet_01v8_hvt W = 0.42 L = 0.5 in the ss models. A chain of them put 5 uA of static current on ss_hot, so
   the delay line uses the project's own stages.

2.2 Long device on the rail side gave no delay
   The long device's channel capacitance took the output charge at once, so doubling L changed nothing. The
   long device was moved to the output side, which gives 4.9 ns for 0.4 uA.

2.3 Non-overlap of 1.8 ns at ff_hot
   More delay was added, and one delay line now serves both phases in place of a cross-coupled NOR pair, which
   also halved the delay energy.

2.4 Slow p1 edge
   An inv_4 on the 70 fF of p1 gave a 0.53 ns edge at ss_cold. p1 has a six-finger driver.

2.5 Comparator memory offset
   With the NAND SR latch driven straight from the latch nodes, the NAND input load depended on the last
   decision, which gave about 4 mV of offset towards it. An inverter pair on each side removed it.

2.6 Standard-Vt switches too resistive
   Standard transmission gates reach 73 to 190 kOhm near 0.8 to 0.95 V at ss_cold and 1.62 V. The feedback
   switches and the CDS switches use lvt devices, which stay under 11 kOhm.

2.7 Integrator switches left at standard Vt
   The lvt change of 2.6 missed the integrator. Its sampling, feedback, VCM and summing-node switches were
   standard transmission gates, which at ss_cold and 1.62 V measure 142 kOhm (1/0.15 and 2/0.15) and
   506 kOhm (0.5/0.15 and 1/0.15) at 0.8 V, where every one of them works. Each p2 left part of the charge on
   Cs, and more of a large step than of a small one, so the steps for a 1 and a 0 no longer balanced at the
   input: the conv bench at ss_cold counted 26 against 31.85 at mid-scale, and conv_fast 21 against 31.12.
   All 36 integrator switches are now lvt 1/0.35 and 2/0.35 gates, under 10.3 kOhm from 0.4 to 1.2 V at
   ss_cold, as in the feedback switches.

3. CDS amplifier and pixel model
================================

3.1 Parent netlist copied its child
   xschem wrote the ota subcircuit into cds_amp.spice, and the instance attribute spice_sym_def does not stop
   it in xschem 3.4.5. The xschemrc now sets xschem_libs for the project's symbols, so each cell is netlisted
   on its own.

3.2 Line started at 0 V
   The pixel's floating diffusion floats at the operating point, so the first row began from nothing. Benches
   start with rowrst, az and sin high.

3.3 Charge transfer depended on the time step
   A ddt() current source gave line steps about 10 % off. The signal charge now goes through a 1 fF capacitor
   driven by a behavioural source.

3.4 Line still moving when az opened
   A large follower on a 4 fF diffusion bootstrapped the diffusion to the line, and the OTA took the Cin current
   as an input error, about 1.5 mV. The follower is smaller and the diffusion 32 fF, which leaves 2 mV/us.

3.5 Readout kicked the line it was reading
   Reading pix at the 50 % crossing of az and sin caught the switch gates' kick on the line (0.5 to 1 mV). pix
   is read where each control edge starts.

3.6 Minimum switches too slow
   They lagged Cin by 30 ns. The CDS switches were upsized, and the injection before the dummies stays under
   1 mV.

4. Column and benches
=====================

4.1 Counts wrong and the conversion one cycle short
   The adc_bridge into the logic had two thresholds, so an edge passed through an unknown level, and to
   Verilog a 1-x-0 edge is two negedges. A 16-cycle conversion counted 13 for 7 and ended a cycle early. The
   bridge has one threshold.

4.2 12 s of CPU a clock cycle
   The column had 610 transistors, of which 128 were repeated OTA units and about 100 were the fingers of
   standard-cell drivers, and ngspice spent 80 % of its time in device evaluation. The OTA units became one
   device with mult each, the clock drivers own multi-finger inverters with the kit cells' sizes, the purely
   digital ports lost their buffers, and the column benches run with KLU and trapezoidal integration. The
   column then took 3.2 s a cycle at tt.

4.3 Common-mode loop gain of the wrong sign at 10 Hz
   The 1 GH holding inductor is 63 GOhm at 10 Hz, no more than the CMFB node's capacitors, so at the lowest
   frequencies the holding path closed a loop of its own. The inductors are 10 TH for .op and .ac.

4.4 Phase margin about 30 degrees low
   The product of the OTA gain over its input nets and the feedback factor keeps the feedthrough of the 1 to
   4 pF feedback capacitors, whose zero lies near the crossover. The benches take the return ratio of the
   two-node admittance matrix that the same two injections give, which holds the feedthrough in the passive
   part of the loop.

4.5 Measured integrator bench four times slower than needed
   A 0.2 ns maximum step gave the same step gain within 3e-4 as a 2 ns step, in a quarter of the time.

4.6 Conversion bench stopped at 40 us
   The pixel's reset noise was a trrandom draw each 20 us, and its step at 40 us stalled the time step in the
   middle of a conversion. The draw is made once a run, which is once a row in the offset bench.

4.7 Operating points that failed in some states
   The floating diffusion, the comparator's latch and nodes that float only in some states had no level, so
   gmin stepping failed in some states and .noise, which takes its own operating point, failed in all. Every
   holding path is closed in every state, and the diffusion and the latch have paths of their own.

4.8 Time step stalled by the holding paths
   A path of 1e15 Ohm behind 1 GH left a node between them with almost nothing on it. In the transient the
   paths are 10 TOhm behind 1 nH, and 1 mOhm behind 10 TH for the operating point.

4.9 OTA noise at autozero read as 488 uV
   The noise was read at the CDS output, where the OTA's output node sits behind the az switch with little
   capacitance and a wide noise bandwidth. The level that Cf keeps at az release is the summing node's, so the
   noise is read there.

4.10 No comparator threshold at zero input
   With the integrator preset half a step below zero, a zero input gives no decision of 1, so the decisions
   bound the comparator threshold on one side only. The offset bench runs a second row in which the integrator
   outputs are probed with a ramp, and the threshold is bracketed there.

4.11 Operating points 150 mV of common mode away, depending on the order of runs
   The holding paths of the sampling plates, the floating diffusion and the comparator's latch were tied to a
   net named vss that the rig never joined to ground. Their common level floated, and the operating point of
   a state landed on the settled levels or about 150 mV of output common mode away, depending on the analysis
   that ran before it. They are tied to ground.

4.12 Integration method never set
   ota_int and ota_cds set gear in .control, but the reset that follows each alterparam reads the circuit
   again and drops options set there, so both ran with trapezoidal integration. ota_int keeps it and no
   longer names gear; ota_cds sets its options in the netlist.

4.13 Hold droop read from a transient
   The droop of the held CDS output was first read as the slope of a 15 us transient, scaled to 256 us, and
   gave -2.7 mV at full scale at tt. The same transient gave from -1.4 to -4.5 mV of slope with other
   integration methods, tolerances and step limits, while no device at the summing nodes carried more than
   1e-22 A at dc, so the slope was the integration's charge error. The droop is now taken from the dc
   currents that the holding paths supply in the hold states. Through the 1 mOhm paths these were resolved
   only to 0.1 pA, so the four paths that are read are 1 kOhm for that operating point. ngspice's gmin of
   1 pS across each junction puts about 1 pA on each input plate and stays in the figure: a lower gmin for
   the bench, and a second operating point at twice gmin to take it out, each left some hold states at some
   corners with no operating point.

4.14 Hold leakage of 37 uA at ss_cold
   With the lvt integrator switches of 2.7, the second operating point with 1 kOhm paths put the reference
   input plate of the CDS amplifier 37 mV from its held level at ss_cold, zero signal, sin open, which gave
   2.3e6 mV of droop, and at ss_hot the same run's figures overflowed to 3.9e206. The plate's only dc paths are the open sin switch and the holding path, so no circuit
   gives that current: the operating point was a false one. The first operating point of the same state,
   with 1 mOhm paths, held the plate and gave -0.11 pA. The droop is now read from that one operating point,
   with its resolution of 0.11 pA, 7 uV of droop over 256 us.

4.15 Autozero opened before it settled
   With az opening in cycle 5 and sin in cycle 12, the first row at tt still moved by 680 uV a cycle at the az
   edge, 0.73 mV from its settled level, with the output common mode 25 mV below VCM. That residual is frozen
   on Cf with the autozero gain of 2, and the offset bench read -2.08 mV held at zero input. The cycles are now
   constants of the logic (AZ_OPEN and SIN_OPEN), set by the settling rule to A = 9 and S = 20 (4.22), and
   the conv bench prints the residual at both edges of each row. At ss_hot, A = 8 leaves 106 uV at the first
   row's az edge and S = 17 leaves 176 uV at the sin edge of the 95 % row.

4.16 Line ramp from gmin
   The settling figures at the sin edge grew as the CDS output settled, because the line kept falling by about
   11 uV a cycle at every corner. ngspice puts gmin across every junction, and the 1 pS of the reset device
   drains about 1.5 pA from the floating diffusion. The column benches set gmin to 0.01 pS, which leaves under
   3 uV a cycle at ss_hot and ff_hot.

4.17 First row started from the operating point
   The operating point leaves the CMFB nodes, the summing nodes and the floating diffusion at arbitrary levels
   (output common mode 1.57 V at ss_hot, line at 0 V). Started 1.1 us after reset, the first row at ss_hot
   saw a common mode 158 mV above VCM in cycle 3 and 6.8 mV below it when az opened in cycle 10. The column
   now idles for 8 us before its first row, and the CDS output common mode is within 1 mV of VCM from 6 us at
   tt, ss_cold and ss_hot. The diffusion starts a full-scale step below its reset level, the lowest level the
   line reaches in use.

4.18 Input plates floating while idle
   With az closed and sin open while idle, the first row at ss_hot had its common mode 20 mV below VCM in
   cycle 6 and 6.8 mV below it in cycle 10, with 69 uV of differential residual there. Both Cin plates had
   floated while idle, and sin stepped them both to their working levels at once. The logic now keeps sin
   closed while idle too, and the first row reads 2.3 mV and 45 uV at its az edge in cycle 9.

4.19 Settling figure lost on a second mode
   At tt the sin edge of the first row followed a fast overshoot with a slow tail (steps of +48, -5 and
   -8 uV), so the two steps before the edge gave no ratio between 0 and 1 and the conv post failed. Such a
   pair is now bounded by letting the last step decay by 0.8 a cycle, about as slowly as the output common
   mode does in the column benches, which read 33 uV there.

4.20 Single-row benches never started
   Moving the first row to 8 us left power, conv_full and convert with start falling at 2.3 us, before it
   rose, and ngspice took the non-increasing PWL without an error. The power bench then read 77.3 uW of an
   idle column. start now falls 300 ns after start_at, and the power bench reads 80.3 uW at tt.

4.21 Start-up figure set by the sequence
   Each az opening moves the CDS output common mode by about 21 mV for a cycle at ss_hot, so with rows
   running through the start-up bench its figure was the time of the last az opening in the run (22.0 us
   with 20-cycle overheads, against 20). The start-up bench now runs no row, and reads 3.2 us at ss_hot.

4.22 Settling figure at ff_hot set by integration ringing
   With S = 18 the conv bench read 220 uV at the sin edge of the first row at ff_hot, against 45 uV at
   ss_hot. The steps of the CDS output before the edge were -10.3 and -9.9 uV, and a run with sin held four
   cycles longer showed steps of -13, -8, +5 and -8 uV after it, and up to 20 uV from cycle to cycle in the
   5 % row: trapezoidal integration rang at that level, so the ratio of two steps meant nothing. Gear
   integration, or reltol at 1e-4 for twice the CPU, gave -11.1, -9.4, -4.9 and -2.6 uV in the same run.
   The conv bench now uses Gear, for about a third more CPU. The 95 % row still steps by -13.8 uV twice
   before S = 19, a second mode that the extrapolation bounds at 55 uV, so S is 20.

5. Open
=======

5.1 Input noise of 304 uV rms at 85 C against 150 uV
   The OTA's noise frozen at az and sin release reads 205 and 141 uV at ss_hot, and the line 152 uV, against
   91 and 38 uV in the plan. The OTA outputs see little capacitance in autozero and transfer, so its wide-band
   noise is sampled, and vbl carries the bias generator's noise to the column load. Tried with the first
   CMFB, from 324 uV: 3.3 pF on vbl, 277 uV; az switches of 0.42 um, 294 uV; both, 263 uV. Tried with the
   present one at ss_hot: 2 pF of MIM on each CDS output, 235 uV; that and 3.2 pF on vbl, 202 uV. Neither
   is in the design yet, as each needs the conversion, start-up and loop rows run again. The noise row is
   pending.

5.2 A 1024-cycle conversion 4.5 counts low at tt
   conv_full counts 400 against 404.53 at 40 % of full scale at tt, against 2 counts. The offset bench shows
   the CDS amplifier holding -2.08 mV at zero input at tt (mean of 24 samples, sigma 0.19 mV), which is -4.3
   counts at 1024 cycles but only -0.27 count at 64, so the conversion row does not see it. The lvt
   integrator switches of 2.7 left it at -4.53 counts. Starting the first row after the start-up time (20 us
   in place of 2 us) moved the CDS offset to -2.3 to -2.5 mV on two samples, so it is not left over from the
   start-up. The CDS block bench, with bench pulse sources for az and sin, reads +0.2 to +0.9 mV at the
   first conversion cycle, so the cause lies in what differs in the column; it is not found yet.
