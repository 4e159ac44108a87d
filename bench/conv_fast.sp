* conv_fast.sp: the three conversions of conv with an 8 MHz clock
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/column.spice
.include bench/column_bench.spice
.param vdd=1.8
.param clock_period=125n slow_level=1

* ---------------------------------------------------------------- signal
* slow_cds keeps the CDS phases at their 4 MHz timing, so only the 64
* conversion cycles of each row run at 8 MHz. The levels follow conv.
.param cycles=64
vlevel   level  0  pwl(0 0.50 {first_edge+row+50n} 0.50 {first_edge+row+150n} 0.95
+                      {first_edge+2*row+50n} 0.95 {first_edge+2*row+150n} 0.05)

.save v(pix) v(clock_source) v(vcm) v(xcol.az) v(xcol.sin) v(rowrst) v(rowtx) v(xcol.p1) v(done)
+ v(xcol.cdsp) v(xcol.cdsn)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)

.tran 5n {first_edge + 3 * row + 100n}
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
