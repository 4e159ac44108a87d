* startup.sp: OTA common modes after a supply ramp with the clock running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/column.spice
.include bench/column_bench.spice
.param vdd=1.8
.param ramp_from=0 ramp_start=1u ramp_time=5u
.param len1_level=1 len0_level=1 reset_end=6.5u start_at=1 start_stop=2

* ---------------------------------------------------------------- signal
* The supply reaches 90 % at 5.5 us and reset ends at 6.5 us. No row starts,
* because every az opening moves the CDS output common mode by about 20 mV for
* a cycle, which is the sequence and not the start-up. The column idles in
* autozero with its integrator in reset.
vlevel   level  0  0.5

.save v(vdd) v(vcm) v(clk) v(xcol.cdsp) v(xcol.cdsn) v(xcol.intp) v(xcol.intn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
tran 10n 30u
let supply = v(vdd)
let reference = v(vcm)
let cds_cm = (v(xcol.cdsp) + v(xcol.cdsn)) / 2
let int_cm = (v(xcol.intp) + v(xcol.intn)) / 2
let clock = v(clk)
wrdata startup.txt supply reference clock cds_cm int_cm
rusage all
.endc
.end
