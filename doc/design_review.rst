====================
akecds design review
====================

1. Review of the plan
=====================

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each
finding below was shown with a failing case, and the plan was fixed before any circuit was drawn. A second
reading of the plan and the specification added the cases D1 and D2. The table gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it, with its result where it ran.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - The integrator was released one cycle before counting with free-running phases, so one step
       a(x - d VFS) was integrated on a decision taken on the reset state. At N = 64 that is 7.8 mV of
       apparent offset in about half the seeds, about 3.9 mV sigma, following the comparator.
     - blocking (offset)
     - Integrator phases gated by conv, int_rst released in the preset cycle, offset taken from the exact
       identity with u[N].
     - Offset row. The logic bench (``make logic``, row logic_bench) checks the int_rst and conv edges
       cycle by cycle around the model.
       ``make review-r1`` reruns the offset bench with the comparator skewed by +10 and -10 mV.
       Signoff run of 2026-12-22: offset 1.58 mV sigma over 24 samples at tt, met; ``make logic`` prints
       SEQUENCE PASS, from the first logic test, which the logic bench around the model has replaced.
       CI runs of 2026-12-23, 02:26 and 04:08 UTC: 1.29 mV sigma, met.
       ``make review-r1`` on 2026-12-22: with -10, 0 and +10 mV of skew the column offset of each of four
       samples stays within 13 uV (-3.69, -2.01, -0.70 and +0.71 mV), while the comparator threshold moves
       by the skew; at +10 mV one sample's threshold left the probe's +-16 mV ramp and gave no figure.
   * - R2
     - With the first decision on u = 0 the count is ceil((N - 1) x/VFS), up to 0.95 count from N x/VFS, so at
       95.4 % and -1 mV of offset the count is 60 against 61.06.
     - risk (conversion)
     - Preset to (Cs/Cint)(x - VFS/2) with one Cs unit at each feedback level, so the count rounds N x/VFS.
     - Conversion row. ``make review-r2`` steps the input across one code at 5, 50 and 95 % at each corner.
       Signoff run of 2026-12-22: conversion errors -0.43 to +0.54 counts at the four corners, met.
       ``make review-r2`` of 2026-12-23: at tt, ss_hot and ff_hot every count steps by one code within its sweep
       and stays within 0.58 count of 64 x/VFS; at ss_cold the run passed its time-out and gave no figure,
       which stays on the pending list. CI run of 2026-12-23, 04:08 UTC: conversion errors -0.59 to +0.26
       counts at the four corners, met.
   * - R3
     - rowrst and rowtx ended on the edges that opened az and sin, so reset feedthrough and the pixel's kT/C
       landed after the sample, and the same edges reconnected Cs to the CDS output.
     - risk (conversion, noise)
     - rowrst in cycles 1 to 3, rowtx in 6 to 10, az and sin open on the falling edge, no integrator phase
       outside the conversion.
     - The conv bench prints the time from the last pixel edge and from the nearest p1 edge to each sampling
       edge. The pixel model carries reset feedthrough. ``make review-r3`` runs conv at ff_hot and ss_cold.
       Run on 2026-12-22: 375 ns from each pixel edge and 130 to 135 ns from p1 to each sampling edge at
       every corner; errors +0.04 to +0.54 counts at ff_hot and +0.16 to +0.24 at ss_cold, met.
       With A = 10 and S = 22, ``signoff sim`` of conv at the four corners on 2026-12-23: 1625 ns from each
       pixel edge and 129.6 to 135.5 ns from p1 to each sampling edge.
   * - R4
     - With Cf shorted in autozero the held output is Vos + (Vrst - Vsig), 1.3 mV more sigma.
     - risk (offset)
     - Each Cf output plate goes to VCM during az, so Cf stores the OTA offset.
     - The offset bench prints the CDS output offset at the end of the hold (cds_offset_mv).
       Signoff run of 2026-12-22 at tt: -2.08 mV mean, 0.19 mV sigma over 24 samples. The sigma is small,
       as the fix intends; the mean was the autozero still settling when az opened (S1). CI run of
       2026-12-23, 02:26 UTC, with A = 10 and S = 22: -0.09 to +0.004 mV over the 24 samples, and
       conversion_full met at -1.86 counts.
   * - R5
     - The input pair's matching constant was wrong: pfet_01v8_lvt at 40 um2 gives 2.44 mV for the pair alone.
     - blocking (offset)
     - nfet_01v8_lvt pair of at least 60 um2 per device, folding devices for 0.6 mV, aim at 1.5 mV.
     - Offset row, run on the schematic in CI. Signoff run of 2026-12-22: 1.58 mV sigma at tt, met.
   * - R6
     - The noise budget left out the autozero noise gain, 157 uV at 85 C with 2 pF.
     - blocking (noise)
     - Cin = Cf = 4 pF and the freeze gains in the budget, 131 uV.
     - The noise bench runs .noise in the autozero and transfer configurations with their freeze gains and adds
       the kT/C terms and the line noise at both sampling edges. Signoff run of 2026-12-22: 304.5 uV rms at
       ss and 85 C against 150, missed and pending; the OTA terms read 205 and 141 uV and the line 152 uV.
       The estimate and the design were then changed, as S2, S3 and S9 in section 2 tell.
   * - R7
     - The summing nodes and the CMFB control node see only capacitors, so .op sets them by gmin and a failed
       operating point silently becomes a transient one.
     - blocking (gain, phase margin, noise)
     - Each phase's operating point comes from a settled clocked transient, held by bench-only paths that are
       open at AC, and the bench prints it.
     - ota_cds, ota_int and noise fail when an output common mode is more than 20 mV from VCM.
       ``make review-r7`` runs them with the holding paths removed, which must fail. Run on 2026-12-22
       at tt: all three fail, ota_int and ota_cds with an output common mode 758 and 720 mV from VCM,
       noise with no operating point.
   * - R8
     - conv_full took about 27 minutes at the plan's own rate, close to the 30-minute run limit.
     - risk (conversion_full, CI time)
     - conv_full sets minutes = 45, every bench is budgeted per clock cycle, circuit faults go on short rows.
     - The README records each bench's time in the signoff run of 2026-12-22, the command that CI runs.
       conv_full took 83 minutes there, with eight runs sharing the cores, so its time-out is 90 minutes,
       not the 45 of the fix. In the CI run of 2026-12-23, 02:26 UTC, on the extracted cells, it took 69
       minutes with up to sixteen runs sharing the cores, and 52.8 minutes in the CI run of 04:08 UTC (S4).
   * - R9
     - Model agreement is 32 times as sensitive as the model's parameters.
     - risk (model_agreement)
     - The block runs measure the CDS transfer at the three conversion levels, and the model replays the
       transistors' decisions.
     - model_agree at every corner in CI, each conversion printed. Run by hand on 2026-12-23 at 09:00 UTC
       with the settling term as the level squared: -2.5 to +1.8 mV at tt and -3.2 to +7.5 mV at ss_hot
       (+5.2 mV on the 95 % conversion), against 10 mV. The CI figures are in the README.
   * - R10
     - The integrator leak was given as 7.5e-4 per cycle and as a bow.
     - cosmetic
     - Leak is 1 - (Cs/Cint)/A, 2.5e-4 per cycle at 66 dB, a gain error of 0.13 count at 1024 cycles.
     - model_inl with the measured leak. The leak fits as 1 at tt and 0.99911 at ss_hot (run of
       2026-12-23 09:01 UTC), and with no leak the ss_hot INL moves from 1.44 to 1.50 LSB, so the leak is no
       bow, as the fix says. The INL is set by the integrator's settling (design failures 8.9).
   * - D1
     - The CDS output is held for 256 us in the product but only 16 us on transistors when hot. A constant
       leak gives a count error that grows with N squared, and a signal-dependent leak bends the transfer
       curve while the INL row, on a model with no droop term, stays clean.
     - risk (conversion, inl)
     - The droop over a 256 us hold is measured at every corner at low, middle and full signal.
     - Row cds_droop of the project's configuration. The model takes the droop at zero, half and full
       signal from the same bench at each corner; with no droop the ss_hot INL moves from 1.44 to 1.42 LSB
       (2026-12-23).
       Run on 2026-12-22 at the four corners: -0.160 to +0.171 mV, worst +0.171 mV at ff_hot and zero
       signal, against 0.25 mV, met.
   * - D2
     - The CDS gain and phase-margin benches could miss the hold state, in which Cin no longer loads the
       summing node, the feedback factor rises from about 0.48 to 0.92 and the loop crosses over about
       seven times higher, and the full-scale output, where the PMOS cascode has the least headroom.
     - risk (ota_gain_cds, pm_cds)
     - ota_cds measures autozero, transfer and hold with Cs connected and disconnected, at zero and full-scale
       output, and reports the worst.
     - ota_cds at every corner. Run on 2026-12-22: worst gain 67.07 dB at ss_hot in transfer at full
       scale, differential margin 75.2 deg at ss_cold in hold with Cs disconnected, common-mode margin
       84.9 deg at ff_hot, all met. In autozero each OTA input is tied to an output, so the broken loop is
       a follower and its gain figure is no open-loop gain; the gain and margin figures come from the other
       three states, and the autozero margins (94 to 109 deg) are printed beside them.

2. Review of the first cut
==========================

The first cut was reviewed by running its noise and offset benches and reading their logs, and the revised plan
was read once more. The findings S1 to S9 are listed in the following table, with the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - S1
     - The autozero opened before it settled: in the first row from idle the differential CDS output was
       0.75 mV and falling when az opened in cycle 5, and the output common mode 83 mV from VCM. Frozen with
       the autozero gain of 2, that explains most of the -2.04 mV held at zero input, -4.2 counts at 1024
       cycles.
     - blocking (conversion_full)
     - A and S are constants of the logic set by the settling rule (50 uV differential and 5 mV common mode
       at every sampling edge, at every corner, from idle and after a full-scale row), with S + 2 at most
       24. With the noise changes the line needed the 6 uA column load of the plan's budget, and A = 10,
       S = 22 (design failures 5.4 and 5.5).
     - Rows cds_settle and cds_settle_cm of the project's configuration, from the conv bench's residuals at
       both edges of each row. ``signoff sim`` of conv at the four corners, 2026-12-23: at most 39 uV
       (ss_hot, az edge of the first row) and 3.8 mV (ss_cold), met. The offset bench at tt with A = 9 and
       S = 20: CDS offset -0.13 to -0.29 mV over 24 samples, within 0.5 mV; with A = 10 and S = 22, in the
       CI runs of 2026-12-23, 02:26 and 04:08 UTC, -0.09 to +0.004 mV, and conversion_full -1.86 counts at
       tt against 2, met.
   * - S2
     - The OTA's noise factor was about 3, its output saw about 0.2 pF in autozero, and vbl carried the bias
       diode's noise to the column load (74 uV on the line).
     - blocking (noise)
     - A 265 kOhm and 2 pF filter on vbl in csload, folding sources at 1.4 times an input device's current,
       all of the sink current under CMFB control, a 1 pF load between the CDS outputs, and Cin = Cf = 6 pF.
     - The noise row at every corner at 85 C, with the largest devices of each term printed by the bench.
       Runs of 2026-12-22 on this tree (``signoff sim`` at each corner): 107.6 uV at ss_cold and ss_hot,
       116.2 uV at tt and 124.3 uV at ff_hot, all at 85 C, met; the input pair leads the autozero term and the
       pixel follower and column load the transfer term.
       With A = 10, S = 22 and the 6 uA column load of S1, ``signoff sim`` of noise at ff_hot on 2026-12-23
       read 124.2 uV. CI runs of 2026-12-23, 02:26 and 04:08 UTC: 124.2 uV at ff_hot, 116.1 at tt, 107.5 at ss_cold and
       ss_hot, met.
   * - S3
     - The estimate read the line at pix and added the switches' kT/C by hand.
     - risk (noise, both ways)
     - .noise of r vCin - vCf in autozero, vCin in transfer and the Cs voltage in p1 and p2, through
       bench-only behavioural sources, with every device in each run and no kT/C added.
     - tests/noise.test checks the combination on a hand-written run folder (r = 2, 16 cycles), and a
       missing, garbled, short or unknown run, which must fail. ``make unit`` passes it.
   * - S4
     - The first CI took 67 of its 120 minutes, and conv_full alone about 55 minutes of CPU (3.2 s a clock
       cycle) and 83 elapsed on the crowded cores, before the extracted integrator and the model's runs.
     - risk (every landing)
     - A CI budget of 100 minutes, the column at about 2 s of CPU a clock cycle at tt with the extracted
       integrator, faults on rows whose bench takes at most two minutes of CPU.
     - Every bench prints ngspice's CPU time (rusage), and ``make bench-times`` tabulates CPU and elapsed
       minutes per bench from a signoff run folder into the README. CI run of 2026-12-23, 04:08 UTC: 55 minutes
       in all, within the budget of 100; conv_full 52.5 minutes of CPU, 2.9 s a clock cycle at tt, against the
       plan's 2 s, not met and listed in signoff/pending (column_cpu) with the profile. The planted
       circuit fault reruns ota_int, whose runs take 0.5 to 0.6 minutes of CPU.
   * - S5
     - The switched-capacitor CMFB corrected about a quarter of its error a cycle, so 83 mV of common mode
       took 10 cycles to reach 5 mV, which with the noise changes overran the 24-cycle overhead.
     - risk (row overhead)
     - CMFB refresh capacitors equal to the sense capacitors (9 x 9 um MIM each), and A and S set at ss_hot
       with the noise changes in place.
     - tb_integrator's common-mode error went from -19.4 to -0.43 mV at tt. Row cds_settle_cm at the four
       corners (``signoff sim`` of conv, 2026-12-23): within 3.9 mV of VCM at every edge, met.
   * - S6
     - With A and S in cycles, the 8 MHz stretch halves every CDS window, leaving about 15 mV at 95 %.
     - risk (conversion_8mhz)
     - A ``slow_cds`` input holds each CDS cycle for two clocks, so only the conversion runs at 8 MHz.
     - conv_fast sets it; ``make logic`` checks both settings cycle by cycle and the edge times of the CDS
       phases against the 4 MHz row (logic bench, failures = 0 on 2026-12-23). conversion_8mhz stays a
       stretch row, missed with -1.55 counts at ss_cold (listed in signoff/pending).
   * - S7
     - With only the integrator drawn, the CDS amplifier's OTA had no extracted view.
     - blocking (ota_gain_cds on extracted)
     - The OTA is drawn as its own subcell and listed with its layout beside the integrator, so both uses
       run on it, with a configuration of its own (signoff/ota.toml, ota_alone) and one for the integrator
       (signoff/integrator.toml, int_loop).
     - ota_cds and ota_int at the four corners on the extracted OTA and integrator, and the two configurations
       with DRC, LVS and their rows. CI runs of 2026-12-23, 02:26 and 04:08 UTC: ota_gain_cds at least 68.31 dB and ota_gain_int at
       least 73.03 dB (ss_hot), all four margins met. ``signoff run`` of signoff/ota.toml and
       signoff/integrator.toml, 2026-12-23 03:39 UTC: SIGNOFF PASS for both (DRC, LVS, extraction, ota_alone
       at least 68.16 dB, int_loop at least 73.51 dB).
   * - S8
     - A swapped pair of identical units is no layout fault: LVS merges parallel units, and a
       capacitance-only extraction of identical units moves no figure.
     - risk (the planted layout fault)
     - The planted slip opens the connection of one side's summing bus, a change of connectivity on one
       side (tests/faults/open_sum_bus.patch on the layout script).
     - The fault's run in signoff/integrator.toml must turn lvs:integrator from passing to failing.
       ``signoff run signoff/integrator.toml`` of 2026-12-23 03:39 UTC: the fault is caught (faults 1 of 1
       passed).
   * - S9
     - PMOS sources at a third of the input's transconductance need about 0.7 V of overdrive, and the
       sampled noise under a load is F kT/C whatever the current.
     - risk (noise)
     - The folding-to-input current ratio is lowered instead (7 uA against 5 uA, sources at about half the
       input's transconductance), and the current only restores settling.
     - The noise row, ota_cds and ota_int at every corner. Runs of 2026-12-22: ota_gain_cds at least 68.2 dB, pm_cds_dm 83.4 deg,
       pm_cds_cm 88.2 deg, ota_gain_int at least 73.0 dB, pm_int_dm 65.0 deg, pm_int_cm 85.9 deg, all met.
