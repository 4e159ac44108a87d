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

R1_RESULT

2. One-code sweep (R2)
======================

``make review-r2`` runs the sweep bench at each corner: twelve 64-cycle rows in which the input rises by a third
of a code at a time across one code at 5, 50 and 95 % of full scale. Each count must stay within one count of
64 x/VFS.

R2_RESULT

3. Sample timing at the extreme corners (R3)
============================================

``make review-r3`` runs the conv bench at ff_hot and ss_cold and keeps the time from the last pixel edge and from
the nearest p1 edge to each sampling edge.

R3_RESULT

4. Loop benches without their holding paths (R7)
================================================

``make review-r7`` leaves every holding path of ota_int, ota_cds and noise open and runs them at tt. Each must
fail.

R7_RESULT
