* power.sp: column power over one 64-cycle conversion
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/sources.spice
.include bench/pixel.spice
.include design/column.spice
.include bench/column_bench.spice
.param vdd=1.8
.param start_stop={start_at + 300n} start_after=0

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
.meas tran supply_avg avg i(vsupply) from={first_edge} to={first_edge + row}
.meas tran vcm_avg    avg i(vvcm)    from={first_edge} to={first_edge + row}
.meas tran vrefp_avg  avg i(vvrefp)  from={first_edge} to={first_edge + row}
.meas tran vrefn_avg  avg i(vvrefn)  from={first_edge} to={first_edge + row}
.meas tran supply_uw  param='-supply_avg * vdd * 1e6'
.meas tran vcm_uw     param='-vcm_avg * vcm_level * 1e6'
.meas tran vrefp_uw   param='-vrefp_avg * vrefp_level * 1e6'
.meas tran vrefn_uw   param='-vrefn_avg * vrefn_level * 1e6'
.meas tran column_uw  param='supply_uw + vcm_uw + vrefp_uw + vrefn_uw'

* In batch mode ngspice runs this deck's .tran itself and prints its CPU time
* (rusage) after the measures. A .control section here would run first and
* print zeros.
.end
