* sweep.sp: the input stepped across one code at 5, 50 and 95 % of full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/column.spice
.include bench/column_bench.spice
.param vdd=1.8

* ---------------------------------------------------------------- signal
* Twelve 64-cycle rows of 19.5 us from the edge at 2.125 us. Around each of
* the three levels the input rises by a third of a code from row to row.
vlevel   level  0  pwl(0 0.050000 21.125u 0.050000 21.225u 0.055208 40.625u 0.055208 40.725u 0.060417 
+        60.125u 0.060417 60.225u 0.065625 79.625u 0.065625 79.725u 0.500000 99.125u 0.500000 99.225u 0.505208 
+        118.625u 0.505208 118.725u 0.510417 138.125u 0.510417 138.225u 0.515625 
+        157.625u 0.515625 157.725u 0.950000 177.125u 0.950000 177.225u 0.955208 
+        196.625u 0.955208 196.725u 0.960417 216.125u 0.960417 216.225u 0.965625)

.save v(pix) v(xcol.az) v(xcol.sin) v(rowrst) v(rowtx) v(xcol.p1) v(done)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
tran 10n 236.20u
let az = v(xcol.az)
let sin = v(xcol.sin)
let p1 = v(xcol.p1)
wrdata conv.txt pix az sin rowrst rowtx p1 done d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
.endc
.end
