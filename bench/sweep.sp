* sweep.sp: the input stepped across one code at 5, 50 and 95 % of full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/column.spice
.include bench/column_bench.spice
.param vdd=1.8

* ---------------------------------------------------------------- signal
* Twelve 64-cycle rows. Around each of the three levels the input rises by a
* third of a code from row to row, in the first cycle of the row.
.param cycles=64
vlevel   level  0  pwl(0 0.050000 {first_edge+1*row+50n} 0.050000 {first_edge+1*row+150n} 0.055208
+        {first_edge+2*row+50n} 0.055208 {first_edge+2*row+150n} 0.060417
+        {first_edge+3*row+50n} 0.060417 {first_edge+3*row+150n} 0.065625
+        {first_edge+4*row+50n} 0.065625 {first_edge+4*row+150n} 0.500000
+        {first_edge+5*row+50n} 0.500000 {first_edge+5*row+150n} 0.505208
+        {first_edge+6*row+50n} 0.505208 {first_edge+6*row+150n} 0.510417
+        {first_edge+7*row+50n} 0.510417 {first_edge+7*row+150n} 0.515625
+        {first_edge+8*row+50n} 0.515625 {first_edge+8*row+150n} 0.950000
+        {first_edge+9*row+50n} 0.950000 {first_edge+9*row+150n} 0.955208
+        {first_edge+10*row+50n} 0.955208 {first_edge+10*row+150n} 0.960417
+        {first_edge+11*row+50n} 0.960417 {first_edge+11*row+150n} 0.965625)

.save v(pix) v(clock_source) v(vcm) v(xcol.az) v(xcol.sin) v(rowrst) v(rowtx) v(xcol.p1) v(done)
+ v(xcol.cdsp) v(xcol.cdsn)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)

.tran 10n {first_edge + 12 * row + 100n}
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let az = v(xcol.az)
let sin = v(xcol.sin)
let p1 = v(xcol.p1)
let clock = v(clock_source)
let cdsp = v(xcol.cdsp)
let cdsn = v(xcol.cdsn)
wrdata conv.txt pix clock vcm az sin rowrst rowtx p1 done cdsp cdsn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
rusage all
.endc
.end
