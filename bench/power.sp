* power.sp: column power over one 64-cycle conversion
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/column.spice
.include bench/column_bench.spice
.param vdd=1.8
.param start_stop=2.3u start_after=0

* ---------------------------------------------------------------- signal
* Half scale. The row runs from the edge at 2.125 us to the end of done at 21.625 us.
vlevel   level  0  0.50

.save v(done) i(vsupply) i(vvcm) i(vvrefp) i(vvrefn)

.tran 10n 21.7u
.option klu

* ---------------------------------------------------------------- figures
* The supply feeds the pixel follower too, whose current the column load sets.
* The references' share is added because their buffers serve the column alone.
.meas tran supply_uw avg par('-i(vsupply) * {vdd} * 1e6') from=2.125u to=21.625u
.meas tran vcm_uw    avg par('-i(vvcm) * {vcm_level} * 1e6') from=2.125u to=21.625u
.meas tran vrefp_uw  avg par('-i(vvrefp) * {vrefp_level} * 1e6') from=2.125u to=21.625u
.meas tran vrefn_uw  avg par('-i(vvrefn) * {vrefn_level} * 1e6') from=2.125u to=21.625u
.meas tran column_uw param='supply_uw + vcm_uw + vrefp_uw + vrefn_uw'
.end
