* conv.sp: three 64-cycle conversions at 5, 50 and 95 % of full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/column.spice
.include bench/column_bench.spice
.param vdd=1.8

* ---------------------------------------------------------------- signal
* Rows of 64 cycles last 78 clock cycles (19.5 us) from the edge at 2.125 us.
* The level changes between rows, before each row's transfer.
vlevel   level  0  pwl(0 0.05 21.6u 0.05 21.7u 0.50 41.1u 0.50 41.2u 0.95)

.save v(pix) v(xcol.az) v(xcol.sin) v(rowrst) v(rowtx) v(xcol.p1) v(done)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
tran 10n 60.7u
let az = v(xcol.az)
let sin = v(xcol.sin)
let p1 = v(xcol.p1)
wrdata conv.txt pix az sin rowrst rowtx p1 done d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
.endc
.end
