* linearity.sp: one 64-cycle conversion of a given line step, for make linearity
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/column.spice
.include bench/column_bench.spice
.param vdd=1.8
.param share=0.5 cycles=64
.param len1_level=1 len0_level=0
.param start_stop={start_at + 300n} start_after=0

* ---------------------------------------------------------------- signal
* share is the line step as a fraction of full scale.
vlevel   level  0  {share}

.save v(pix) v(clock_source) v(vcm) v(xcol.az) v(xcol.sin) v(rowrst) v(rowtx) v(xcol.p1) v(done)
+ v(xcol.cdsp) v(xcol.cdsn) v(xcol.intp) v(xcol.intn) v(xcol.qr)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)

.tran 10n {first_edge + row + 100n}
.option klu

* Gear, as in the conv bench, and the rig's truncation tolerance of 1, at
* which the integrator's full-scale steps no longer move with the tolerance.
.option method=gear trtol=1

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
