* power.sp: column power over one 64-cycle conversion
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/column.spice
.include bench/column_bench.spice
.param vdd=1.8
.param start_stop=2.3u start_after=0

* ---------------------------------------------------------------- signal
* Half scale, one row from first_edge to the end of done.
.param cycles=64
vlevel   level  0  0.50

.save v(done) i(vsupply) i(vvcm) i(vvrefp) i(vvrefn)

.tran 10n {first_edge + row + 75n}
.option klu

* ---------------------------------------------------------------- figures
* The supply feeds the pixel follower too, whose current the column load sets.
* The references' share is added because their buffers serve the column alone.
.meas tran supply_uw avg par('-i(vsupply) * {vdd} * 1e6') from={first_edge} to={first_edge + row}
.meas tran vcm_uw    avg par('-i(vvcm) * {vcm_level} * 1e6') from={first_edge} to={first_edge + row}
.meas tran vrefp_uw  avg par('-i(vvrefp) * {vrefp_level} * 1e6') from={first_edge} to={first_edge + row}
.meas tran vrefn_uw  avg par('-i(vvrefn) * {vrefn_level} * 1e6') from={first_edge} to={first_edge + row}
.meas tran column_uw param='supply_uw + vcm_uw + vrefp_uw + vrefn_uw'

.control
set num_threads=1
run
rusage all
.endc
.end
