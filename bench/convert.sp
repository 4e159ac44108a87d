* convert.sp: one conversion of a given line step at the typical corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/column.spice
.include bench/column_bench.spice
.param vdd=1.8
.param input_mv=250 cycles=64
.param len1_level={cycles < 100 ? 1 : 0} len0_level={(cycles == 256 || cycles == 16) ? 1 : 0}
.param start_stop={start_at + 300n} start_after=0

* ---------------------------------------------------------------- signal
* The pixel takes any step, negative or beyond full scale, so the count's
* clipping at 0 and 1023 can be seen.
vlevel   level  0  {input_mv / 500}

.save v(pix) v(clock_source) v(vcm) v(xcol.az) v(xcol.sin) v(rowrst) v(rowtx) v(xcol.p1) v(done)
+ v(xcol.cdsp) v(xcol.cdsn)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)

.tran 10n {first_edge + row + 100n}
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
