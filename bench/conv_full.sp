* conv_full.sp: one 1024-cycle conversion at 40 % of full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/column.spice
.include bench/column_bench.spice
.param vdd=1.8
.param len1_level=0 len0_level=0 start_stop={start_at + 300n} start_after=0

* ---------------------------------------------------------------- signal
.param cycles=1024
vlevel   level  0  0.40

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
