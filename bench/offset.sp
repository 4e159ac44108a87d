* offset.sp: column offset at zero input from one mismatch sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/column.spice
.include bench/column_bench.spice
.param vdd=1.8
.param len1_level=1 len0_level=1

* ---------------------------------------------------------------- signal
* Zero input. A 16-cycle conversion reads the offset as exactly as a longer
* one, because the count and u[N] together give the input of any conversion.
.param cycles=16
vlevel   level  0  0

* ---------------------------------------------------------------- comparator probe
* At zero input every decision is 0, so the comparator threshold is found in
* the second row instead. From the sin edge of that row, before its first
* strobe, bench switches tie the integrator outputs to a ramp from -16 to
* +16 mV around VCM, which the comparator decides on at each strobe. The
* switches are open (1e15 Ohm) through the first row.
.param probe_at={first_edge + row + (sin_cycle - 0.5) * clock_period}
.param ramp_at={first_edge + row + (sin_cycle + 0.7) * clock_period}
vprobe_ramp  probe_diff  0  pwl(0 -16m {ramp_at} -16m {ramp_at + cycles * clock_period - 100n} 16m)
bprobe_p     probe_p     0  V = 0.8 + v(probe_diff) / 2
bprobe_n     probe_n     0  V = 0.8 - v(probe_diff) / 2
vprobe_on    probe_on    0  pwl(0 0 {probe_at} 0 {probe_at + 1n} 1)
sprobe_p     probe_p  xcol.intp  probe_on 0  probe
sprobe_n     probe_n  xcol.intn  probe_on 0  probe
.model probe sw vt=0.5 vh=0.1 ron=1 roff=1e15

.save v(pix) v(xcol.az) v(xcol.sin) v(rowrst) v(rowtx) v(xcol.p1) v(done) v(xcol.q)
+ v(xcol.intp) v(xcol.intn) v(xcol.cdsp) v(xcol.cdsn)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)

.tran 10n {first_edge + 2 * row + 75n}
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let az = v(xcol.az)
let sin = v(xcol.sin)
let p1 = v(xcol.p1)
let q = v(xcol.q)
let intp = v(xcol.intp)
let intn = v(xcol.intn)
let cdsp = v(xcol.cdsp)
let cdsn = v(xcol.cdsn)
wrdata offset.txt pix az sin rowrst rowtx p1 done q intp intn cdsp cdsn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
rusage all
.endc
.end
