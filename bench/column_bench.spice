* ---------------------------------------------------------------- column_bench.spice
* Column, pixel and controls shared by the column benches

.param len1_level=1 len0_level=0 reset_end=1u start_at=2u start_stop=1 start_after=1

* ---------------------------------------------------------------- controls
* rst_n rises at reset_end and start at start_at. start falls to
* vdd*start_after at start_stop, so by default it stays high and the rows
* follow each other.
vrst_n   rst_source    0  pwl(0 0 {reset_end} 0 {reset_end+edge} {vdd})
vstart   start_source  0  pwl(0 0 {start_at} 0 {start_at+edge} {vdd} {start_stop} {vdd}
+                           {start_stop+edge} {vdd*start_after})
vlen1    len1_source   0  {vdd*len1_level}
vlen0    len0_source   0  {vdd*len0_level}
rrst_n   rst_source    rst_n  1k
rstart   start_source  start  1k
rlen1    len1_source   len1   1k
rlen0    len0_source   len0   1k

* ---------------------------------------------------------------- pixel and column
xpixel   pix rowrst rowtx level vdd 0  pixel
xcol     pix clk rst_n start len1 len0 ibias vrefp vrefn vcm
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

