* ---------------------------------------------------------------- column_bench.spice
* Column, pixel and controls shared by the column benches

.param len1_level=1 len0_level=0 slow_level=0 reset_end=1u start_at=8u start_stop=1 start_after=1

* ---------------------------------------------------------------- row timing
* sin_cycle must equal SIN_OPEN in rtl/column_logic.sv. A row of N cycles
* lasts N + sin_cycle + 2 clocks, and with slow_cds each of the first
* sin_cycle + 1 cycles takes two. start_at is a whole number of clock
* periods, so the first row starts on the rising edge half a period later.
.param sin_cycle=22 cycles=64
.param row_clocks={cycles + sin_cycle + 2 + slow_level * (sin_cycle + 1)}
.param row={row_clocks * clock_period}
.param first_edge={start_at + clock_period / 2}

* ---------------------------------------------------------------- simulator
* ngspice puts gmin (1 pS by default) across every junction, which drains the
* floating diffusion by about 1.5 pA and ramps the line by 10 uV a cycle. At
* 0.01 pS the line moves by less than 3 uV a cycle at ss_hot and ff_hot, so
* the settling figures see the circuit and not gmin.
.option gmin=1e-14

* ---------------------------------------------------------------- controls
* The operating point leaves the CMFB nodes at arbitrary levels, and the OTA
* output common modes need about 6 us to come within 2 mV of VCM at every
* corner. The first row starts at 8 us, so it finds the column idle.
* rst_n rises at reset_end and start at start_at. start falls to
* vdd*start_after at start_stop, so by default it stays high and the rows
* follow each other.
vrst_n   rst_source    0  pwl(0 0 {reset_end} 0 {reset_end+edge} {vdd})
vstart   start_source  0  pwl(0 0 {start_at} 0 {start_at+edge} {vdd} {start_stop} {vdd}
+                           {start_stop+edge} {vdd*start_after})
vlen1    len1_source   0  {vdd*len1_level}
vlen0    len0_source   0  {vdd*len0_level}
vslow    slow_source   0  {vdd*slow_level}
rrst_n   rst_source    rst_n     1k
rstart   start_source  start     1k
rlen1    len1_source   len1      1k
rlen0    len0_source   len0      1k
rslow    slow_source   slow_cds  1k

* ---------------------------------------------------------------- pixel and column
* The diffusion floats at the operating point, where gmin would leave the line
* near 0 V, outside its range. It starts about a full-scale step below its reset
* level instead, the lowest level that the line reaches in use, or at 0 V
* under a supply ramp.
.ic v(xpixel.fd)={max(vdd * ramp_from - 0.6, 0)}
xpixel   pix rowrst rowtx level vdd 0  pixel
xcol     pix clk rst_n start len1 len0 slow_cds ibias vrefp vrefn vcm
+        d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done rowrst rowtx vdd 0  column

* ---------------------------------------------------------------- output loads
* input capacitance of the periphery that takes the result
cload_done  done  0  20f
cload_d9    d9    0  20f
cload_d8    d8    0  20f
cload_d7    d7    0  20f
cload_d6    d6    0  20f
cload_d5    d5    0  20f
cload_d4    d4    0  20f
cload_d3    d3    0  20f
cload_d2    d2    0  20f
cload_d1    d1    0  20f
cload_d0    d0    0  20f
