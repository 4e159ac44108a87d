* offset.sp: column offset at zero input from one mismatch sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/column.spice
.include bench/column_bench.spice
.param vdd=1.8
.param len1_level=1 len0_level=1 start_stop=2.3u start_after=0

* ---------------------------------------------------------------- signal
* Zero input. A 16-cycle conversion reads the offset as exactly as a longer one,
* because the count and u[N] together give the input of any conversion. The
* row runs from the edge at 2.125 us to the end of done at 9.625 us.
vlevel   level  0  0

.save v(pix) v(xcol.az) v(xcol.sin) v(rowrst) v(rowtx) v(xcol.p1) v(done) v(xcol.q)
+ v(xcol.intp) v(xcol.intn) v(xcol.cdsp) v(xcol.cdsn)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
tran 10n 9.7u
let az = v(xcol.az)
let sin = v(xcol.sin)
let p1 = v(xcol.p1)
let q = v(xcol.q)
let intp = v(xcol.intp)
let intn = v(xcol.intn)
let cdsp = v(xcol.cdsp)
let cdsn = v(xcol.cdsn)
wrdata offset.txt pix az sin rowrst rowtx p1 done q intp intn cdsp cdsn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
.endc
.end
