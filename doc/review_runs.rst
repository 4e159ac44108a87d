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

6. Linearity run (M1, M2 and M5)
================================

``make linearity`` holds the model to the transistors at 64 cycles. At each corner it converts one row on
transistors at each of thirteen shares of full scale from 0.05 to 0.95 (bench linearity), runs the extraction of
that corner (bench linearity_params), and converts the line steps read from those rows as rows of the model.
Each conversion is read as x_est = (VFS (count + 1/2) + (Cint/Cs) u[N]) / (N + 1), with VFS = 0.5 V,
Cint/Cs = 2 and N = 64, from the count in the done pulse and u[N] = intp - intn where the done cycle's high phase
ends. The line step is read 2 ns before the az and sin edges (M5). On each side a straight line of x_est against
the line step is fitted by least squares, and each level's deviation from it is given in LSB of VFS/1024. The
plan aims for the model to follow the transistors within 0.25 LSB.

The transistor rows were run by ``signoff sim signoff/akecds.toml linearity --corner C --at
share=0.05,0.125,...,0.95`` at tt and ss_hot on the design of commit 2094486, from 18:36 UTC on 2026-12-23,
with the extracted OTA and integrator and every other cell on its schematic (``/work/runs/lin0``), seven runs
at a time on the eight cores beside other simulations. Each level took 5.0 to 11.1 minutes of CPU, 112 CPU
minutes in all at tt and 101 at ss_hot, and the last table was written at 19:13 UTC. ``make linearity
ROWS=/work/runs/lin0 OUT=/work/runs/lin/linearity`` then re-read those rows and ran the extraction and the
model of commit 77e4ed3 at both corners, from 19:20 to 19:41 UTC. The extraction took 7.4 minutes of CPU at tt
and 6.9 at ss_hot. The deviations, in LSB, are given in the following table.

=======  ===========  =====  ==========  ===========  =====  ==========
share    tt                              ss_hot
-------  ------------------------------  ------------------------------
\        transistors  model  difference  transistors  model  difference
=======  ===========  =====  ==========  ===========  =====  ==========
0.05     +0.09        +0.57  +0.48       +0.27        +0.71  +0.43
0.125    -0.10         0.00  +0.10       -0.26        +0.09  +0.36
0.2      -0.18        -0.32  -0.14       -0.21        -0.34  -0.13
0.275    +0.04        -0.36  -0.40       +0.09        -0.54  -0.63
0.35     +0.11        -0.34  -0.44       +0.08        -0.52  -0.60
0.425    +0.12        -0.20  -0.33       +0.18        -0.27  -0.45
0.5       0.00        -0.02  -0.01       +0.13        -0.06  -0.19
0.575     0.00        +0.16  +0.16       -0.14        +0.19  +0.32
0.65     -0.01        +0.33  +0.34       -0.15        +0.43  +0.58
0.725    -0.11        +0.36  +0.47       -0.27        +0.52  +0.78
0.8       0.00        +0.25  +0.25       -0.06        +0.41  +0.46
0.875    +0.16        +0.05  -0.11       +0.28        +0.02  -0.26
0.95     -0.11        -0.49  -0.38       +0.03        -0.64  -0.67
=======  ===========  =====  ==========  ===========  =====  ==========

The transistors deviate by 0.34 LSB peak to peak at tt and 0.54 at ss_hot, with no clear shape. The model bows
in an S, 1.06 LSB peak to peak at tt and 1.35 at ss_hot. It runs below the transistors from about 0.2 to 0.5 of
full scale and above them from 0.55 to 0.8, where the model's settling table is interpolated between the rig's
steps (M1). The largest difference is +0.48 LSB at 0.05 at tt and +0.78 LSB at 0.725 at ss_hot, against the aim
of 0.25 (design failures 8.16). At the levels of model_agree (0.05, 0.5 and 0.95) the differences are +0.48,
-0.01 and -0.38 LSB at tt and +0.43, -0.19 and -0.67 LSB at ss_hot, and at 0.2 and 0.8 they are -0.14 and +0.25
LSB at tt and -0.13 and +0.46 LSB at ss_hot (M2). Note that model_agree compares u[64] with the transistors'
decisions replayed, which this run does not. The tables and the parameters used are in
``/work/runs/lin/linearity``, and the transistors' readings alone in ``/work/runs/lin/transistors``.

The estimate takes the nominal Cint/Cs of 2. The extraction fits the integrator gain g as 0.5005 at tt and
0.4977 at ss_hot, so each side's x_est carries up to about 0.06 LSB of the sawtooth (2 - 1/g) u[N] / 65. The
model's g is the extraction's, so this part is common to both sides and cancels in the difference. The other
corners, ss_cold and ff_hot, were not run.
