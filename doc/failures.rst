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

1.10 Integrator p1 phase margin of 56 degrees
   The noise work cut the folding sources to 7 uA against 5 uA per input device, so each output branch
   carries 2 uA and the fold pole fell with the cascode's transconductance. The first long sources, 14 units
   of 3/12, also put about 50 fF of drain capacitance on each fold node, and ota_int read 56.2 degrees at tt.
   The source unit is now 1.5/6, with the same gm/Id on a quarter of the area, and ota_int reads 65.7
   degrees at tt.

1.11 Swing gain of 65.9 dB at ss_hot
   At 2 uA the PMOS cascode's Vsg fell and the fold nodes with it, by about 40 mV, which squeezed the cascode
   at 1.05 V of output (tb_ota, input common mode 0.65 V). The cascode went from 32/1 to 16/1, which keeps
   its current density and the fold level, and tb_ota reads 67.5 dB there.

1.12 Common-mode loop four times slower
   Three long CMFB units carrying 1.5 uA beside a fixed 0.5 uA sink gave 11 uS of CMFB transconductance
   against 47 uS before, and the common-mode crossover of tb_ota in CDS tracking fell to 0.33 MHz at ss_hot.
   The fixed sinks added noise but no control, so the CMFB units now carry the whole 2 uA, and the CMFB
   reference keeps two units as its diode at 0.5 uA each and no fixed unit.

1.13 Start-up row with no figure at ss_cold
   With four long CMFB units (1/8) per side and 2 pF of MIM from each CDS output to ground, the CDS output
   common mode left the 20 mV band at every row start at ss_cold (-99 mV, recovering over about 1.5 us) and
   was still 40 mV off when the start-up run ended. A common-mode step at the outputs that is faster than the
   CMFB loop moves charge between the sense capacitors and the CMFB gates, and the refresh needs about four
   cycles to remove it; a weak CMFB, a large CMFB gate and a common-mode load all make it worse. With 1/4
   units and the same loads the run still ended 21 mV off. The CMFB units are now 1/4, a quarter of the gate,
   and the load is 1 pF between the outputs, in two halves with their plates swapped, which gives the same
   2 pF a side to differential noise and none to the common mode. startup then reads 18.2 to 18.4 us at the
   four corners.

1.14 CMFB refresh leaves the gain in use 20 to 28 dB short at the slow corners (open)
   The gain in use was read from clocked column transients as the differential summing-node voltage against
   the differential output at the end of a phase, fitted over the 65 cycles of a 64-cycle row. The integrator
   OTA reads 75.7 dB at the end of p2 at tt, but 52.7 dB at ss_hot and 44.6 dB at ss_cold, against at least
   73 dB from the AC benches, and the leak (Cs/Cint)/A of those figures, 1.2e-3 and 2.9e-3 a cycle, is the
   leak that the model's extraction fits there. The CDS OTA reads 52.6 dB at the sin edge at tt. Both come
   from the CMFB refresh: each c2 puts C3 and C4, charged to vcm - cmref, across out - cmfb, which kicks each
   output by C3 Vd/2. The integrator takes that kick with its Cs charge at the start of p2 and slews through
   p2 at the slow corners, and the CDS loop crosses unity at only 1.6 MHz in transfer, so part of the kick,
   proportional to the output, is still there at the sampling instant. With the integrator OTA's C3 and C4
   halved, ss_hot reads 70.2 dB and ss_cold 53.9 dB. An AC bench that carries the refresh capacitors as their
   equivalent conductance (f C3 per output) reads about 43 dB for both uses at tt, 30 dB below the transients,
   because each loop settles most of each kick within its phase, so the gain benches were left as they are.
   The runs were ngspice copies of the linearity and tb_cds_amp decks that signoff writes, with the summing
   nodes saved, on 2026-12-23 from 18:50 to 20:50 UTC.
   The integrator's part is fixed by refreshing its CMFB in p1 (2.8). The CDS amplifier's stays open.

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

2.8 Integrator CMFB refreshed in p2
   The integrator's OTA took c1 and c2 as the CDS amplifier's does, so its refresh capacitors C3 and C4 went
   across out - cmfb in c2, which coincides with p2. Their kick, proportional to the integrator state u,
   arrived with the Cs charge, and at the slow corners it was not settled when p2 ended, so charge in
   proportion to u stayed on Cs (1.14). The column now gives the integrator's c1 pins the c2 clocks and its c2
   pins the c1 clocks, and every bench that instantiates the integrator does the same. The refresh then falls
   in p1, where the summing node floats and a kick moves no charge. The drawn cells are unchanged.

   The summing-node error at the end of p2, fitted against u and the decision over the 65 cycles of a 64-cycle
   row at 50 %, is given in the following table as a gain, with the leak (Cs/Cint)/A that it gives.

   =========  ===============  ===============  ===========  ===========
   corner     refresh in p2    refresh in p1    leak before  leak after
   =========  ===============  ===============  ===========  ===========
   tt         75.7 dB          75.0 dB          8.2e-5       8.9e-5
   ss_hot     52.0 dB          73.0 dB          1.3e-3       1.1e-4
   ss_cold    44.6 dB          71.5 dB          2.9e-3       1.3e-4
   =========  ===============  ===============  ===========  ===========

   At the end of p1 the unsettled kick now reads 64.3 dB at ss_hot and 45.4 dB at ss_cold, against 75.6 and
   72.6 dB before, and it costs nothing because Cs is away. The comparator made the same 65 decisions in each
   pair of runs, and u at the end of the row moved by 2.5 mV at ss_hot and 2.7 mV at ss_cold. The figures come
   from ngspice copies of the linearity decks that signoff writes (signoff sim signoff/akecds.toml linearity
   --at share=0.5, 2026-12-23 21:22 UTC), with the summing nodes saved, run from 21:34 UTC. The figures
   before the change come from the same decks with the integrator's clocks as they were, run at 19:04 (tt),
   20:34 (ss_cold) and 21:40 UTC (ss_hot). Every figure is on the extracted OTA and integrator with the other
   cells as schematics.

   In ota_int at tt the p1 loop, which now carries C3 and C4 on its outputs, crosses unity at 14.1 MHz and
   the p2 loop at 10.4 MHz, against 17.7 and 8.5 MHz before, and pm_int_dm is at least 66.7 degrees against
   62.9 (signoff sim signoff/akecds.toml ota_int at the four corners, 21:59 UTC, and on the previous commit
   at 22:05 UTC). The conv rows at the four corners moved by at most 0.001 count, 0.4 uV and 0.04 mV
   (signoff sim signoff/akecds.toml conv, 21:49 UTC, against the previous commit from 22:25 UTC).

   The model's extraction then stopped at ss_hot (open). Its ota_cds run, which model/spice_run.tcl composes
   from the bench, failed with a time step too small 125.5 ns into a clock cycle, in the first transient and
   again in the second. The composed deck keeps the bench's hold path on xint.x1.cmfb, which the
   flat extraction names xint.x1_cmfb, so that path hangs on a node of its own, and the change of clocks was
   enough to upset the time step there. A copy with the name mended ran through, and signoff's own ota_cds
   deck, which carries the extracted name, met its rows at the four corners (23:08 UTC). The fix is to give
   the composed decks the extracted names, as signoff does.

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

3.7 Held output 0.5 % short of the line step (open)
   tb_cds_amp read -3.25 mV at 95 % at tt and -2.20 mV at 50 % at ff, 1.62 V, 85 C (crossing_cds_transfer).
   The OTA's CMFB refresh kicks each output by C3 Vd/2 at every c2 (design failures 1.14), and in transfer the
   loop, with the line inside it, leaves about 2.5 mV of the kick at 95 % when sin opens at the end of c1, of
   which about half is held. On a one-row copy of tb_cds_amp at tt (-3.03 mV at 95 %) the refresh in transfer
   gives -1.12 mV, the bench's Cs load kicking the output at the first p1 -1.55 mV, the refresh in hold
   -0.02 mV, and the OTA's dc gain with the switch charge -0.33 mV. In the column, where the Cs kick follows
   the DAC level, the mean of the CDS output at the ends of p1 is -1.63, -0.87 and -0.13 mV from the step at
   95, 50 and 5 % at tt, a gain error of -0.34 %. Two changes to the CDS amplifier alone were tried. Holding
   c2 off from the az edge to the sin edge (o21a_1 and a21o_1 on c2 and c2b) took the column to -0.49 and
   -0.28 mV at 95 and 50 % and tb_cds_amp at ff, 1.62 V, 85 C to -1.47 mV at 50 % (signoff sim
   review/crossings.toml tb_cds_amp --corner ff_hot_low_vdd, 2026-12-23 20:34 UTC), but the output common mode
   then recovers from the line step at about 0.66 a cycle and drags the differential output through the
   line-side input plate, and the conv bench read -107.6 uV of settling residual at ss_hot and -54.7 uV at
   ss_cold against 50 uV (signoff sim signoff/akecds.toml conv at each corner, 19:38 UTC). Keeping six
   refreshes after the az edge and holding off the last six before the sin edge (six flip-flops on c1) left
   the common mode 11.3 mV from VCM at the sin edge on the block bench at tt. Neither was kept, and the fix is
   left to the CMFB of the OTA cell. Every figure here is on the extracted OTA and integrator with the CDS
   amplifier as a schematic. The figures without a command come from ngspice copies of the decks that signoff
   writes, run between 18:50 and 20:50 UTC.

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

4.15 Noise estimate read the line at pix and added switch kT/C by hand
   sin freezes the charge on Cin, which is Cin times the voltage across it, and above the OTA's bandwidth the
   summing node follows pix, so reading pix overstated the line. The hand-added 4kT/Cf and 2kT/Cin ignored
   the loop around the az switch. The bench now reads, through bench-only behavioural sources, r vCin - vCf
   in autozero, vCin in transfer and the mean Cs voltage in p1 and p2, with every device of the column in
   each .noise run. On the first cut's circuit this reads 167.9 uV at ss and 85 C, against 304.5 uV with
   the old estimate.

4.16 .noise with no operating point at tt
   The .noise of the p2 state takes its own operating point, which failed at tt after gmin and source
   stepping (the op just before it had converged), and the transient op then overflowed in the pixel's
   behavioural source. 1000 iterations (itl1) alone did not cure it, and neither did a lower gmin step
   count. The noise bench now also starts each operating point from gmin stepping (noopiter), and every
   state converges at the four corners. ota_cds met the same failure in its hold states at ss_cold once the
   CMFB units were 1/4 (1.13), and takes the same options.

4.17 Block bench measured twice
   A .control section with run in a deck of .tran and .meas lines ran the transient a second time in batch
   mode, and the second set of measures failed. The plain decks end with a .control section that only
   prints rusage.

4.18 Autozero opened before it settled
   With az opening in cycle 5 and sin in cycle 12, the first row at tt still moved by 680 uV a cycle at the az
   edge, 0.73 mV from its settled level, with the output common mode 25 mV below VCM. That residual is frozen
   on Cf with the autozero gain of 2, and the offset bench read -2.08 mV held at zero input. The cycles are now
   constants of the logic (AZ_OPEN and SIN_OPEN), set by the settling rule to A = 9 and S = 20 (4.25), and
   the conv bench prints the residual at both edges of each row. At ss_hot, A = 8 leaves 106 uV at the first
   row's az edge and S = 17 leaves 176 uV at the sin edge of the 95 % row.

4.19 Line ramp from gmin
   The settling figures at the sin edge grew as the CDS output settled, because the line kept falling by about
   11 uV a cycle at every corner. ngspice puts gmin across every junction, and the 1 pS of the reset device
   drains about 1.5 pA from the floating diffusion. The column benches set gmin to 0.01 pS, which leaves under
   3 uV a cycle at ss_hot and ff_hot.

4.20 First row started from the operating point
   The operating point leaves the CMFB nodes, the summing nodes and the floating diffusion at arbitrary levels
   (output common mode 1.57 V at ss_hot, line at 0 V). Started 1.1 us after reset, the first row at ss_hot
   saw a common mode 158 mV above VCM in cycle 3 and 6.8 mV below it when az opened in cycle 10. The column
   now idles for 8 us before its first row, and the CDS output common mode is within 1 mV of VCM from 6 us at
   tt, ss_cold and ss_hot. The diffusion starts a full-scale step below its reset level, the lowest level the
   line reaches in use.

4.21 Input plates floating while idle
   With az closed and sin open while idle, the first row at ss_hot had its common mode 20 mV below VCM in
   cycle 6 and 6.8 mV below it in cycle 10, with 69 uV of differential residual there. Both Cin plates had
   floated while idle, and sin stepped them both to their working levels at once. The logic now keeps sin
   closed while idle too, and the first row reads 2.3 mV and 45 uV at its az edge in cycle 9.

4.22 Settling figure lost on a second mode
   At tt the sin edge of the first row followed a fast overshoot with a slow tail (steps of +48, -5 and
   -8 uV), so the two steps before the edge gave no ratio between 0 and 1 and the conv post failed. Such a
   pair is now bounded by letting the last step decay by 0.8 a cycle, about as slowly as the output common
   mode does in the column benches, which read 33 uV there.

4.23 Single-row benches never started
   Moving the first row to 8 us left power, conv_full and convert with start falling at 2.3 us, before it
   rose, and ngspice took the non-increasing PWL without an error. The power bench then read 77.3 uW of an
   idle column. start now falls 300 ns after start_at, and the power bench reads 80.3 uW at tt.

4.24 Start-up figure set by the sequence
   Each az opening moves the CDS output common mode by about 21 mV for a cycle at ss_hot, so with rows
   running through the start-up bench its figure was the time of the last az opening in the run (22.0 us
   with 20-cycle overheads, against 20). The start-up bench now runs no row, and reads 3.2 us at ss_hot.

4.25 Settling figure at ff_hot set by integration ringing
   With S = 18 the conv bench read 220 uV at the sin edge of the first row at ff_hot, against 45 uV at
   ss_hot. The steps of the CDS output before the edge were -10.3 and -9.9 uV, and a run with sin held four
   cycles longer showed steps of -13, -8, +5 and -8 uV after it, and up to 20 uV from cycle to cycle in the
   5 % row: trapezoidal integration rang at that level, so the ratio of two steps meant nothing. Gear
   integration, or reltol at 1e-4 for twice the CPU, gave -11.1, -9.4, -4.9 and -2.6 uV in the same run.
   The conv bench now uses Gear, for about a third more CPU. The 95 % row still steps by -13.8 uV twice
   before S = 19, a second mode that the extrapolation bounds at 55 uV, so S is 20.

4.26 Bias settling read on clock spikes
   At the three crossings tb_bias read 25.4 us of settling, the same at each, against 20. vcn was flat
   within 3 uV from 5 us to the end, but the CMFB clocks kick it by up to 12 mV at their edges, and the
   bench took the last time point, on an edge, as the final value and every spike as unsettled. Each level
   is now read once a clock period, 60 ns after the k1 edge, and the bench reads 1.8 us at ss_cold_low_rc.

4.27 Cell configurations skipped after a failing column run
   ``make signoff`` stopped at the first configuration that failed, so when the column's run failed, the
   OTA's and the integrator's configurations never ran and their DRC, LVS and fault were not checked. Every
   configuration now runs, and the target fails if any of them failed.

5. Noise, settling and offset
=============================

5.1 Input noise of 304 uV rms at 85 C against 150 uV (met: 5.1, last paragraph)
   The OTA's noise frozen at az and sin release reads 205 and 141 uV at ss_hot, and the line 152 uV, against
   91 and 38 uV in the plan. The OTA outputs see little capacitance in autozero and transfer, so its wide-band
   noise is sampled, and vbl carries the bias generator's noise to the column load. Tried with the first
   CMFB, from 324 uV: 3.3 pF on vbl, 277 uV; az switches of 0.42 um, 294 uV; both, 263 uV. Tried with the
   present one at ss_hot: 2 pF of MIM on each CDS output, 235 uV; that and 3.2 pF on vbl, 202 uV.

   With the estimate of 4.15 the first cut reads 167.9 uV at ss and 85 C. Its partition put the CMFB sinks,
   the PMOS sources and the input pair first in the autozero term (133.4 uV), and the vbl diode first in the
   transfer term (101.7 uV, 41 uV of it from the diode). The levers were then tried in order, each on top of
   the last, with the results in the following table (noise bench, uV rms at 85 C, ss unless named).

   ======= =================================================================== =================
   attempt change                                                              input noise
   ======= =================================================================== =================
   1       vbl filter in csload: res_high_po 0.35/285 and 2 pF of MIM          156.9
   2       5 uA per input device, folding sources of 7 uA (14 units of 3/12),  131.6
           three CMFB units of 1/12
   2b      as 2 with 1.5/6 source units and a 16/1 cascode (1.10, 1.11)        135.5, tt 146.3,
                                                                               ff 156.2
   3       2 pF of MIM from each CDS output to ground                          121.2, ff 139.2
   4       Cin = Cf = 6 pF                                                     107.6, tt 115.9,
                                                                               ff 123.7
   final   all sink current on four 1/4 CMFB units, and the output load as     107.6, tt 116.2,
           1 pF between the outputs (1.12, 1.13)                               ff 124.3
   ======= =================================================================== =================

   Cin = Cf = 5 pF read 129.1 uV at ff. The noise row is met at every corner, within the design aim of
   135 uV, and ff at 85 C is the worst. With A = 10, S = 22 and the 6 uA column load of 5.5 the noise
   bench reads 107.2 uV at ss_hot (A = 9, S = 20, 3 uA) and 124.2 uV at ff_hot (A = 10, S = 22, 6 uA).

5.2 A 1024-cycle conversion 4.5 counts low at tt (cause: 4.18, fixed)
   conv_full counts 400 against 404.53 at 40 % of full scale at tt, against 2 counts. The offset bench shows
   the CDS amplifier holding -2.08 mV at zero input at tt (mean of 24 samples, sigma 0.19 mV), which is -4.3
   counts at 1024 cycles but only -0.27 count at 64, so the conversion row does not see it. The lvt
   integrator switches of 2.7 left it at -4.53 counts. Starting the first row after the start-up time (20 us
   in place of 2 us) moved the CDS offset to -2.3 to -2.5 mV on two samples, so it is not left over from the
   start-up. The CDS block bench, with bench pulse sources for az and sin, reads +0.2 to +0.9 mV at the
   first conversion cycle, so the cause lies in what differs in the column. It was the autozero still
   settling when az opened in cycle 5 (4.18). With A = 9 and S = 20 the offset bench read a CDS offset
   of -0.13 to -0.29 mV over its 24 samples at tt, within the 0.5 mV that conversion_full needs.

5.3 CDS settling with the noise changes needs later A and S (fixed in 5.4 and 5.5)
   Cin = Cf = 6 pF on a 2 pF line, the 1 pF output load and the 2 uA output branches slow the CDS amplifier.
   At ss_hot, for a full-scale first row, the differential output is within 50 uV of its settled value at
   the falling edge of cycle 8 in autozero (76 uV at cycle 7, time constant about 285 ns), and its common
   mode stays within 2 mV of VCM. In transfer, the error against Vrst - v(pix) is within 50 uV ten cycles
   after rowtx rises (S - A = 10, 75 uV at 9, tail time constant about 230 ns), and the common mode is
   within 5 mV from S - A = 5. A common-mode kick of 24 mV at the first p1 recovers with about 76 ns. The
   sequencer still uses A = 5 and S = 12, with which tb_cds_amp reads -3.9 mV at 95 % at tt and -9.5 mV at
   ss_hot (-0.14 and -1.2 mV on the first cut). With A = 8 and S = 18 tb_cds_amp reads -0.20, -2.9 and
   -6.3 mV at 5, 50 and 95 % at ss_hot, of which about -0.6 % is the CDS gain error and about 1 mV a
   clock-phase ripple of the held output. conv at ss_hot, with A = 5 and S = 12, counts 0 against 3.01 at
   5 % and 58 against 59.23 at 95 %, so the conversion row is missed until A and S move. In its first row
   the line comes up from 0 V only after rowrst, and the autozero still carries 18 mV when az opens. The
   noise estimate does not depend on A and S.

5.4 Sampling edges 276 uV from settled with A = 9 and S = 20
   On the merged design (noise changes, extracted OTA and integrator) the conv bench read 80, 102, 50 and
   276 uV at tt, ff_hot, ss_cold and ss_hot against 50, the last at the sin edge of the 95 % row. That row's
   line fell at about 0.4 V/us for 1.2 us before it settled: the 3 uA column load discharges the 2 pF line
   and the 6 pF of Cin. The first row's az edge carried 110 uV at ss_hot, the OTA's output tracking the
   current that the line's tail after reset draws through Cin.

5.5 Column load at 6 uA, A = 10 and S = 22
   Three attempts, conv bench, worst settling figure at ss_hot (signoff sim of 2026-12-23):

   ======= ============================================================ ==================================
   attempt change                                                       settling, uV
   ======= ============================================================ ==================================
   1       column load 6 uA, the plan's budget (six 1/4 fingers),       61 at az of the first row, 58 at
           A = 9, S = 20                                                sin of the 95 % row
   2       as 1 with A = 11, S = 22                                     30 at az, 58 at sin
   3       as 1 with A = 10, S = 22                                     39 at az, 22 at sin; 24, 17 and
                                                                        26 at tt, ss_cold and ff_hot
   ======= ============================================================ ==================================

   The common mode stays within 3.9 mV of VCM at every edge. The row overhead S + 2 is 24 cycles, the
   most that the settling rule allows, and the column load adds about 5 uW.

5.6 Counter and DAC on different decisions
   With A = 9 and S = 20 at tt the 5 % row counted 2 against 3.19. Its 25 mV input brings the integrator to
   within a millivolt of the comparator's threshold at the tenth decision (u = a((k + 1) x - VFS/2) is zero
   for k = 9 at x = VFS/20), and the comparator resolved only as p1 fell, at the falling edge on which the
   logic counts. The logic read 0 while the DAC, which took the comparator's latch directly, moved the
   charge of a 1 in p2, so the count lost one decision. The logic now registers each decision on that edge,
   and the DAC takes the register (``decision``), so both always use the same value. The logic test checks
   the register against the input at every falling edge.


6. Layout
=========

6.1 Layout drawn at twice its size
   Bare numbers given to ``box values`` are read in Magic's current units, which ``load`` sets back to lambda,
   two internal units of 5 nm. The first test cell came out twice as large, with transistors of 15/4 in the
   extracted netlist. Every coordinate now carries an explicit um unit.

6.2 Dummies kept by LVS
   A dummy that shared the end region of an input row had its source and drain on foldn and its gate on vss,
   and LVS counted it as a transistor (4 nfet_01v8_lvt against 2). Tying its gate to foldn as well would
   have put about 100 fF of gate on the fold node. A dummy now has every terminal on the rail. It shares the
   end region only where that region is on the rail, and stands on a diffusion of its own elsewhere.

6.3 Straps of two rows shorted in a shared channel
   When the rows above and below a channel used the same tracks, a gate strap of one row and a strap of the
   other row met at the same x, which joined inp to inn in the first quad. Each row now has tracks of its
   own on both sides.

6.4 Output common mode 18 mV low on the extracted OTA
   The schematic settled 0.2 mV from VCM and the extracted OTA 17.9 mV below it, averaged over the last four
   clock cycles. The c2b trunk ran beside the cmfb trunk for the height of the OTA, 7.3 fF against 0.1 fF
   from c2, so each clock cycle left charge on the CMFB node. The clocks now run outermost in the trunk
   channels, behind the supplies, and the extracted OTA settles 0.16 mV from VCM.

6.5 Integrator LVS lost the OTA's supply
   After the trunks were reordered, the supply lines above the OTA stopped short of its vdd trunk, because
   their span was taken from the vcm trunk alone, and the OTA's well and sources formed a net of their own.
   The span now covers every supply trunk that the lines join.

6.6 Plate tracks of the switch banks 0.1 um apart
   With a track pitch of 0.8 um, the m2 wire from a Cs tab to its trunk passed 0.1 um from a plate track of
   the bank. Each Cs tab is now placed at the height of the lowest track of its net, so the two are one wire.

6.7 OTA bench slow and its operating point 15 mV off
   The inputs were tied to the outputs through 1 mOhm and 1 nH in the transient, a resonance with the input
   capacitance at a Q of tens of thousands, and the run took 96 s of analysis. 1 kOhm damps it (17 s). The
   CMFB node ripples by about 15 mV over a clock cycle, so holding its value at the last time point put the
   operating point 15 mV from the transient's. The held state is now the average of the last four cycles.

6.8 Output load many times the estimate
   The wire loads of 5 fF on each output and 3 fF on each summing node were estimates. The first extraction
   gave about 120 fF on each output besides Cint, 22 fF of it between the outputs from two m2 buses side by
   side under plates of the other side, and the integrator's p1 loop crossed unity at 13.2 MHz against 23.1
   MHz on the schematic (p2 6.2 against 8.6 MHz) at tt. The buses were spread, each Cint unit now reaches its
   bus through a tab, the OTA's trunks are 1.2 um apart with quiet nets between signals, and the CMFB
   capacitors sit beside their switches. The outputs now carry 157 and 142 fF in all, 46 fF of it to their
   summing nodes in parallel with Cint, and the loops cross at 13.7 and 6.3 MHz. The rest is the bottom
   plates of Cint and the length of the OTA's output trunks, and stays open. With the present OTA, whose
   cascodes share their rows with the CMFB switches, the extracted outputs carry 127 and 123 fF and the
   summing nodes 156 and 154 fF, against 157, 142, 161 and 158 fF in the first drawing, and the loops
   cross at 17.8 and 8.5 MHz at tt (28.9 and 11.3 MHz on the schematic).

6.9 Planted cascode fault lost once the OTA was drawn
   The planted fault that shortens the PMOS cascodes changed only ota.sch, and with the column on the
   extracted OTA it no longer reached any simulation. The rows of the layout script also carried their gate
   lengths as literals, so a length in the size table changed nothing. Every finger now takes its length
   from the table, and the fault changes the schematic and the table alike.

6.10 Summing twist short of the bank trunks
   The present OTA's rows are 27.5 um narrower than the first ones, and the twist of the summing nets, which
   ended on the OTA's input trunks, stopped 3.4 um short of the summing trunks of the switch banks. LVS of
   the integrator found sum_p and sum_n each in two pieces. The twist now runs on to whichever of the two
   trunks lies further out.

6.11 Summing nets joined to vcm with three tail rows
   Three tail rows made the OTA's rows 78 um wide, and the riser from its input trunk to the summing twist
   then ran over the vcm trunk of a switch bank, so LVS found both summing nets on vcm. The banks' trunks
   keep their places whatever the OTA's width. The tail now takes as few rows as keep it within the width of
   the folding rows (four rows of five units), and the script stops with an error wherever a riser from the
   OTA meets a trunk of another net.

6.12 Fold nodes 26 fF apart
   In the first drawing foldp carried 116 fF and foldn 89 fF, 47 and 25 fF of it to vdd, because every
   foldp track lay next to the m2 line of an n tap. The fold nets now trade track places from row to row,
   and the present OTA gives 72 and 63 fF, 22 and 21 fF of it to vdd.

7. Logic and flow
=================

7.1 Stock flow slow on shared cores
   OpenROAD takes every core by default. With the other benches running, global placement of the logic
   took 106 s of wall time and 631 s of CPU on eight threads, against 2 s on an idle machine, because its
   threads spin while they wait for each other. The flow now runs on one thread (NUM_CORES = 1), and the
   whole flow takes about 2.5 minutes.

7.2 No slack for one corner in the final report
   The stock final report gives the worst path over the slow and fast corners together, and
   ``report_worst_slack`` of this OpenROAD has no ``-corner`` option. A hook of the final report step writes
   ``report_checks -scenes CORNER -format slack_only`` for each corner, setup and hold, from the same
   parasitics, and the flow bench reads that report.

7.3 Routing violations left with a passing flow
   With detailed routing stopped after its first iteration, the flow ended with exit status 0 and 109
   violations in its DRC report. The flow bench therefore counts the entries of the report, which must
   equal the router's own count in its metrics, since an empty report means a clean route.

7.4 Row levels shifted in the logic bench
   Two processes of the bench woke on the same rising edge of rowrst, one taking the next signal level
   from the queue and one recording it for the result check, and the second ran first. Every row was then
   checked against the level of the row before. One process now does both.

8. Model and its block runs
===========================

8.1 ngspice errors passed the run check
   spice_run looked for error lines with ``^\s*(error|fatal)\b``, but in a Tcl regular expression ``\b``
   is a backspace, so no line ever matched and a log with an error line passed once rusage had printed.
   The check now ends the word with ``\y``, and tests/spice_run.test feeds it an error line.

8.2 Block runs on the whole column too slow
   Three 16-cycle rows of the column deck took 400 s of CPU at tt, with about 1330 time points a
   microsecond against 570 on the CDS rig with the same blocks and the clock generator. The rows now run on
   the rig, whose controls are sources with the logic's timing, in 174 s at the default tolerances.

8.3 The logic's own decisions never reach a full-scale level
   From the preset, a 16-cycle row at 5 % gives sixteen decisions of 0 and one at 95 % sixteen of 1, so no
   step at a full-scale level is taken and the settling cannot be fitted. The rig sets each row's
   decisions, with one step at a full-scale level at 5 % and one at 95 %.

8.4 Held output kicked by the previous decision
   The level that p2 leaves on Cs kicks the CDS output at the next p1, and at tt the sample after a 1
   was 1.9 mV above the sample after a 0 at the end of p1. The CDS transfer is fitted as y0 + k d_prev per
   row, and the model's static transfer takes y0 plus k times the decision density.

8.5 State of the done cycle off by 0.45 mV
   In the done cycle there is no p1, so the comparator does not strobe, and the integrator state read there
   at 95 % was 0.45 mV below the state after the same step read at the end of a p1. The fit uses the
   conversion steps from p1 to p1 and leaves out the done cycle, and also the preset, whose two units the
   model settles each at its own level while the OTA slews on their sum.

8.6 Settling excess a quarter high at the default tolerance
   With trtol at its default of 7, the integrator's steps at a full-scale level came out 1.16 % larger
   than the small-signal gain gives, and 0.91 % with trtol = 1 or reltol = 1e-4; the model INL at tt moved
   from 1.10 to 0.91 LSB. The rig now runs with trtol = 1, at 2.2 times the CPU.

8.7 Settling excess does not grow as the level squared
   The extracted integrator is still coming back from its slewing overshoot when p2 opens. At tt its
   excess is about 2.1 mV on a step at a full-scale level but 0.12 mV on one at half scale, a twentieth,
   where the model's term, which grows as the level squared, gives a quarter. int_settle was taken at a
   full-scale level, so by a hand estimate that model overstated the bow by about half. The model now
   takes the settling as a table by level (8.9).

8.8 Model agreement missed on ideal parameters
   With the ideal parameter set in place of the extraction, model_agree read up to 42 mV at tt and 76 mV
   at ss_hot. Cs samples the CDS output 0.3 to 0.6 % below the pixel difference, and by up to 5 mV
   differently after a 1 and after a 0, and the extracted integrator steps with g = 0.502 and
   VFS = 0.499 V. u[64] moves by 32.5 mV per mV of CDS error, so the parameters must come from block runs
   under the column's own Cs load, as the rig rows give them. With the extracted parameters the three
   conversions agree within -2.5 to +1.8 mV at tt and -3.2 to +7.5 mV at ss_hot (signoff sim of
   model_agree, 2026-12-23 09:00 UTC, with the settling term of 8.7).

8.9 Model INL missed at ss_hot
   The inl row reads 1.65 LSB at ss_hot with the settling term of 8.7 (0.91 at tt, 0.37 at ff_hot). With
   the settling table by level the rig's steps fit within 82 uV rms at tt and 125 uV at ss_hot, against
   342 and 640 uV before, and the INL reads 0.975 LSB at tt and 1.44 at ss_hot (signoff sim of model_inl,
   2026-12-23 09:01 UTC). The same parameters with the settling table set to zero give 0.31 LSB at ss_hot,
   and with no leak or no droop 1.50 and 1.42 LSB, so the full-scale steps of the extracted integrator,
   1.3 to 1.9 % larger than its small-signal gain gives at ss_hot, set the bow. The table has only the
   levels that the rig reaches (about 0.25 and 0.47 V); joining the two full-scale levels into one point
   gave 1.77 LSB. The remaining lever is the integrator itself, its recovery from slewing on a full-scale
   step within p2, which was not changed here, so the row stays open.

8.10 Settling table interpolated across the middle of the range
   The three rig rows gave steps near 0.25 and 0.47 V only, and the table was a straight line between
   them. The extracted integrator's excess grows about exponentially above 0.3 V instead (at ss_hot
   0.43 mV at 0.35 V, 1.0 mV at 0.39 V, 2.6 mV at 0.44 V and 4.5 mV at 0.49 V of negative level), so the
   line overstated it across the middle and the model bowed about 0.9 LSB more than the transistors in
   64-cycle rows at tt. The rig now gives steps at ten levels from 0.015 to 0.485 V of either sign, and
   the table is read geometrically between points of one sign.

8.11 Ten rows of the logic's sequence too costly
   Ten rows of 24 overhead cycles each would have taken about 930 s of CPU at tt. The rows after the
   first keep its reset sample and take only a new signal sample, with the line moved during the
   conversion before. With sin closed for three periods the CDS output was still 0.6 mV from settled at
   tt and 1.4 mV at ss_hot when it opened. Seven periods leave 2 and 38 uV, and the rig takes about
   560 s at tt against 416 s for the three rows before.

8.12 Steps after a 1 larger than the read output gives
   With the CDS output read 1 ns before p1 falls, every step after a 1 moved 100 uV (tt) to 300 uV
   (ss_hot) more than after a 0, at every level. The output is still recovering from the Cs kick there,
   and the Cs plates follow it through their switches. Reading the voltage across Cs instead halved the
   term at ss_hot but left 185 uV. The fit takes it from the small steps as a step kick, and the model
   adds it to each level's kick.

8.13 Full-scale excess depends on the starting state
   Among full-scale steps of one level, those that start further from the common mode in their own
   direction settle better. At ss_hot a step at -0.40 V gained 6.5 uV of excess per mV lower start,
   about a third of what a mV more level gives. The excess is taken against the effective level
   L + 0.34 u at ss_hot (0.24 at tt), fitted so that the table, read as the model reads it, fits the
   steps best.

8.14 Leak fitted from steps that are not leak
   The leak was the slope of every group of equal level against its starting states, full-scale steps
   included, whose excess depends on the state (8.13). Small steps alone give 1 - p = 5e-5 at tt,
   1.25e-3 at ss_hot and 3.2e-3 at ss_cold, the same slope from -0.24 to +0.17 V of state. This is the
   integrator OTA's gain at the end of p2 in use, about 52.7 dB at ss_hot and 44.6 dB at ss_cold in
   transient runs of the column, against 73 dB in its AC benches. At ff_hot the small steps of the
   first row rose by 60 uV over the eight cycles after the reset, as the integrator's common mode
   settles, and the fit read 1 - p = -2.3e-4 and stopped. The leak now comes from steps nine cycles or
   more after the preset.

8.15 State gain set by the sign of noise points
   Fitted with the table read geometrically between any two points of one sign, the state gain of a
   synthetic rig came out 0.30 or 0.03 depending on the sign of a small step's excess of 1e-15 V, since
   that sign decided whether the segment to the first full-scale point was geometric. The table is now
   read geometrically only where both points are 50 uV or more.

8.16 Model off the transistors' line by up to 0.78 LSB at 64 cycles
   The linearity run (review runs, section 6) read the transistors' deviation from a straight line at 0.34 LSB
   peak to peak at tt and 0.54 at ss_hot, and the model's at 1.06 and 1.35, an S that runs below the
   transistors from about 0.2 to 0.5 of full scale and above them from 0.55 to 0.8. The largest difference is
   +0.48 LSB at 0.05 at tt and +0.78 LSB at 0.725 at ss_hot, against the plan's aim of 0.25. The shape points
   to the settling table of 8.9 (finding M1 of the design review), which the rig's steps give at about a
   quarter and the whole of full scale only and which is a straight line between them. The fix is rig steps at levels spread over the range, checked by
   this run, and it is not made yet.
