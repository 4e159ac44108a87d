* conv.sp: three 64-cycle conversions at 50, 95 and 5 % of full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/column.spice
.include bench/column_bench.spice
.param vdd=1.8

* ---------------------------------------------------------------- signal
* The first row starts from idle and the 5 % row follows the full-scale one.
* Each level is set in the first cycle of its row, while rowrst is high.
.param cycles=64
vlevel   level  0  pwl(0 0.50 {first_edge+row+50n} 0.50 {first_edge+row+150n} 0.95
+                      {first_edge+2*row+50n} 0.95 {first_edge+2*row+150n} 0.05)

.save v(pix) v(clock_source) v(vcm) v(xcol.az) v(xcol.sin) v(rowrst) v(rowtx) v(xcol.p1) v(done)
+ v(xcol.cdsp) v(xcol.cdsn) v(xcol.intp) v(xcol.intn) v(xcol.qr)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)

.tran 10n {first_edge + 3 * row + 100n}
.option klu

* Trapezoidal integration rings by up to 20 uV from one clock cycle to the
* next at ff_hot, which the settling figures would take for a slow tail. Gear
* damps it for about a third more CPU.
.option method=gear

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
let intp = v(xcol.intp)
let intn = v(xcol.intn)
let qr = v(xcol.qr)
wrdata conv.txt pix clock vcm az sin rowrst rowtx p1 done cdsp cdsn intp intn qr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
rusage all
.endc
.end
