* ---------------------------------------------------------------- sources.spice
* Bench supply, references, bias current and clock driver

.param vcm_level=0.8 vrefp_level=1.05 vrefn_level=0.55 ibias_level=1u
.param clock_period=250n edge=0.5n
.param ramp_from=1 ramp_start=1u ramp_time=5u

* ---------------------------------------------------------------- supply
* A start-up bench sets ramp_from to 0 for a ramp from 0 V.
vsupply   vdd_source  0     pwl(0 {vdd*ramp_from} {ramp_start} {vdd*ramp_from} {ramp_start+ramp_time} {vdd})
rsupply   vdd_source  vdd   0.5
csupply   vdd         0     2n

* ---------------------------------------------------------------- references
* Each reference buffer is modelled by its output resistance and the column's
* share of the decoupling on the reference line.
vvcm      vcm_source    0       {vcm_level}
rvcm      vcm_source    vcm     200
cvcm      vcm           0       100p
vvrefp    vrefp_source  0       {vrefp_level}
rvrefp    vrefp_source  vrefp   200
cvrefp    vrefp         0       100p
vvrefn    vrefn_source  0       {vrefn_level}
rvrefn    vrefn_source  vrefn   200
cvrefn    vrefn         0       100p

* ---------------------------------------------------------------- bias current
* 1 uA is sunk out of the ibias pin by a mirror with 100 MOhm of output
* resistance, whose current falls off below 0.1 V as a real mirror's does.
bbias_sink  ibias  0  I = {ibias_level} * tanh(max(v(ibias), 0) / 0.05)
rbias_sink  ibias  0  100meg

* ---------------------------------------------------------------- clock
vclock     clock_source  0  pulse(0 {vdd} {clock_period/2} {edge} {edge} {clock_period/2-edge} {clock_period})
xclock_a   clock_source  0 0 vdd vdd  clock_mid  sky130_fd_sc_hd__inv_2
xclock_b   clock_mid     0 0 vdd vdd  clk        sky130_fd_sc_hd__inv_4
