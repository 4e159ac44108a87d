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
     - Offset row. Logic test ``make logic`` checks the int_rst and conv edges cycle by cycle.
       ``make review-r1`` reruns the offset bench with the comparator skewed by +10 and -10 mV.
   * - R2
     - With the first decision on u = 0 the count is ceil((N - 1) x/VFS), up to 0.95 count from N x/VFS, so at
       95.4 % and -1 mV of offset the count is 60 against 61.06.
     - risk (conversion)
     - Preset to (Cs/Cint)(x - VFS/2) with one Cs unit at each feedback level, so the count rounds N x/VFS.
     - Conversion row. ``make review-r2`` steps the input across one code at 5, 50 and 95 % at each corner.
   * - R3
     - rowrst and rowtx ended on the edges that opened az and sin, so reset feedthrough and the pixel's kT/C
       landed after the sample, and the same edges reconnected Cs to the CDS output.
     - risk (conversion, noise)
     - rowrst in cycles 1 to 3, rowtx in 6 to 10, az and sin open on the falling edge, no integrator phase
       outside the conversion.
     - The conv bench prints the time from the last pixel edge and from the nearest p1 edge to each sampling
       edge. The pixel model carries reset feedthrough. ``make review-r3`` runs conv at ff_hot and ss_cold.
   * - R4
     - With Cf shorted in autozero the held output is Vos + (Vrst - Vsig), 1.3 mV more sigma.
     - risk (offset)
     - Each Cf output plate goes to VCM during az, so Cf stores the OTA offset.
     - The offset bench prints the CDS output offset at the end of the hold (cds_offset_mv).
   * - R5
     - The input pair's matching constant was wrong: pfet_01v8_lvt at 40 um2 gives 2.44 mV for the pair alone.
     - blocking (offset)
     - nfet_01v8_lvt pair of at least 60 um2 per device, folding devices for 0.6 mV, aim at 1.5 mV.
     - Offset row, run on the schematic in CI.
   * - R6
     - The noise budget left out the autozero noise gain, 157 uV at 85 C with 2 pF.
     - blocking (noise)
     - Cin = Cf = 4 pF and the freeze gains in the budget, 131 uV.
     - The noise bench runs .noise in the autozero and transfer configurations with their freeze gains and adds
       the kT/C terms and the line noise at both sampling edges.
   * - R7
     - The summing nodes and the CMFB control node see only capacitors, so .op sets them by gmin and a failed
       operating point silently becomes a transient one.
     - blocking (gain, phase margin, noise)
     - Each phase's operating point comes from a settled clocked transient, held by bench-only paths that are
       open at AC, and the bench prints it.
     - ota_cds, ota_int and noise fail when an output common mode is more than 20 mV from VCM.
       ``make review-r7`` runs them with the holding paths removed, which must fail.
   * - R8
     - conv_full took about 27 minutes at the plan's own rate, close to the 30-minute run limit.
     - risk (conversion_full, CI time)
     - conv_full sets minutes = 45, every bench is budgeted per clock cycle, circuit faults go on short rows.
     - The README records each bench's CPU time from the CI run.
   * - R9
     - Model agreement is 32 times as sensitive as the model's parameters.
     - risk (model_agreement)
     - The block runs measure the CDS transfer at the three conversion levels, and the model replays the
       transistors' decisions.
     - model_agree at ss_hot on the 95 % conversion. The model is not built yet.
   * - R10
     - The integrator leak was given as 7.5e-4 per cycle and as a bow.
     - cosmetic
     - Leak is 1 - (Cs/Cint)/A, 2.5e-4 per cycle at 66 dB, a gain error of 0.13 count at 1024 cycles.
     - model_inl with the measured leak. The model is not built yet.
   * - D1
     - The CDS output is held for 256 us in the product but only 16 us on transistors when hot. A constant
       leak gives a count error that grows with N squared, and a signal-dependent leak bends the transfer
       curve while the INL row, on a model with no droop term, stays clean.
     - risk (conversion, inl)
     - The droop over a 256 us hold is measured at every corner at low, middle and full signal.
     - Row cds_droop of the project's configuration. The model's droop term is listed as pending.
   * - D2
     - The CDS gain and phase-margin benches could miss the hold state, in which Cin no longer loads the
       summing node, the feedback factor rises from about 0.48 to 0.92 and the loop crosses over about
       seven times higher, and the full-scale output, where the PMOS cascode has the least headroom.
     - risk (ota_gain_cds, pm_cds)
     - ota_cds measures autozero, transfer and hold with Cs connected and disconnected, at zero and full-scale
       output, and reports the worst.
     - ota_cds at every corner.
