=============================
akecds review runs outside CI
=============================

The design review names four runs that take longer than CI allows or need a changed copy of the tree. Each is a
make target that copies the tree to ``build/review``, changes the copy, runs signoff sim there and writes a
summary to ``build/review/RUN.txt``. The results below were copied from those summaries, failures included.

1. Comparator skew (R1)
=======================

``make review-r1`` puts a source of -10, 0 and +10 mV in series with the comparator's positive input and runs
the offset bench on four seeds at tt. The column offset of each seed must not move with the skew, while the
comparator offset that the bench prints moves by the skew.

Run on 2026-12-22 at tt on four mismatch samples, on the schematic (``build/review/r1.txt`` and the post log of
each sample). The column offset does not move with the skew, and the comparator threshold moves by it:

=======  ==================================  ==================================
sample   column offset at -10 / 0 / +10 mV    comparator threshold at -10 / 0 / +10 mV
=======  ==================================  ==================================
1        -3.6946 / -3.6945 / -3.6939 mV       -4.05 / +6.21 / +14.41 mV
2        -2.0108 / -2.0116 / -2.0120 mV       -12.26 / -2.00 / +8.26 mV
3        -0.7034 / -0.7035 / no figure        +0.05 / +10.31 / no figure
4        +0.7063 / +0.7060 / +0.7189 mV       -8.16 / +0.05 / +10.31 mV
=======  ==================================  ==================================

At +10 mV, sample 3's threshold lies near +20 mV, beyond the bench's probe ramp of -16 to +16 mV, so every
probed decision was 0 and its post stopped with that message; that run gave no figures for the sample.

2. One-code sweep (R2)
======================

``make review-r2`` runs the sweep bench at each corner: twelve 64-cycle rows in which the input rises by a third
of a code at a time across one code at 5, 50 and 95 % of full scale. Each count must stay within one count of
64 x/VFS.

Run on 2026-12-23 from 02:27 UTC on the tree of commit fca5fb8 (A = 10, S = 22, the 6 uA column load, the
extracted OTA and integrator), while a CI run and other simulations shared the eight cores
(``build/review/r2.txt`` and the post log of each corner). Three corners gave figures, and at each the count
steps by one code within each sweep and stays within 0.58 count of 64 x/VFS:

=======  ===============================================  ======================
corner   counts at 5, 50 and 95 %, four rows each         error, counts
=======  ===============================================  ======================
tt       3 3 4 4, 32 32 32 33, 60 60 61 61                -0.58 to +0.16
ss_hot   3 3 4 4, 31 32 32 32, 59 60 60 60                -0.51 to +0.20
ff_hot   3 4 4 4, 32 32 33 33, 61 61 61 62                -0.41 to +0.45
=======  ===============================================  ======================

At ss_cold the run passed its time-out of 90 minutes and gave no figure; each of the other three took 82 to
86 minutes of CPU on the shared cores. ss_cold stays on the pending list (review_r2).

The first try, on 2026-12-22, was stopped before it gave any figure, as it shared the cores with three other
runs, and a second try on 2026-12-23 stopped at once, because the copied tree had no layout.

3. Sample timing at the extreme corners (R3)
============================================

``make review-r3`` runs the conv bench at ff_hot and ss_cold and keeps the time from the last pixel edge and from
the nearest p1 edge to each sampling edge.

Run on 2026-12-22, on the schematic (``build/review/r3.txt``), while up to ten other simulations shared the
eight cores. Both corners convert within the conversion row's limit, and every sampling edge keeps its distance:

- ff_hot: errors +0.04 to +0.54 counts over the 5, 50 and 95 % rows; 375.05 ns from the end of rowrst to az
  opening, 375.03 ns from the end of rowtx to sin opening, and 129.6 ns from the nearest p1 edge to each
  sampling edge.
- ss_cold: errors +0.16 to +0.24 counts; 374.95 ns, 374.94 ns and 135.2 ns.

An earlier try of the same run on the same day timed out at both corners after 30 minutes, as three other
runs shared the cores; it gave no figures. Before the integrator's switches were made lvt, the conv bench at
ss_cold read -5.85 counts at mid-scale in the signoff run of the same day.

4. Loop benches without their holding paths (R7)
================================================

``make review-r7`` leaves every holding path of ota_int, ota_cds and noise open and runs them at tt. Each must
fail.

Run on 2026-12-22 at tt, on the schematic (``build/review/r7.txt``). All three fail, as they must:

- ota_int: the output common mode of state p1_zero is -757.7 mV from VCM, beyond 20 mV, so its post fails.
- ota_cds: the output common mode of state az_zero is -719.8 mV from VCM, beyond 20 mV, so its post fails.
- noise: ngspice finds no operating point (transient op failed, time step too small), so the run gives no
  value.

5. Crossings (plan, section 7)
==============================

``make crossings`` runs each block's bench (``review/crossings.toml``) at the three crossings of the supply and
temperature ranges that the four sign-off corners leave out: ss at 1.62 V and -20 C with low R and C, ff at
1.62 V and 85 C, and ff at 1.98 V and -20 C with high R and C. The OTA and the integrator run extracted, the
other blocks on their schematics. Its verdict, failures included, is kept in ``doc/crossings.txt``, which the
target writes.

The first run, on 2026-12-23 from 02:26 UTC, missed two of its 16 rows:

- bias_settle read 25.4 us at all three crossings, against 20. The bench took the last time point, on a clock
  edge, as the final level and every clock spike on vcn as unsettled (design failures 4.26). The bench now
  reads each level once a clock period clear of the edges.
- cds_transfer read -2.20 mV at ff_hot_low_vdd, against -1.95 to 1.95 mV.

The second run, at 02:41 UTC with the bias bench mended, meets 15 of the 16 rows: bias_settle reads 1.6 to
2.1 us. cds_transfer still reads -2.20 mV at ff_hot_low_vdd (-1.01 mV at ss_cold_low_rc, -1.79 mV at
ff_cold_high_rc); the error grows with the signal, -0.11, -2.20 and -4.31 mV at 5, 50 and 95 %, and is
listed in ``signoff/pending`` (crossing_cds_transfer). Every other block does what the column needs of it:
OTA gain at least 68.17 dB and margins at least 56.3 deg, integrator steps within 0.4 % of Cs/Cint, comparator
decisions in at most 1.63 ns with no wrong one, at least 2.25 ns between the clock phases, and at least
5.86 uA of column load.
