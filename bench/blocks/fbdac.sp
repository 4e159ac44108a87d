* fbdac.sp: feedback switch settling and on-resistance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/fbdac.spice
.param vdd=1.8

* ---------------------------------------------------------------- supply and references
vdd      vdd     0  {vdd}
vddc     vddc    0  {vdd}
vrefpsrc refpsrc 0  1.05
vrefnsrc refnsrc 0  0.55
vcmsrc   cmsrc   0  0.8
rrefp    refpsrc vrefp  200
rrefn    refnsrc vrefn  200
rcm      cmsrc   vcm    200
crefp    vrefp   0  100p
crefn    vrefn   0  100p
ccm      vcm     0  100p

* ---------------------------------------------------------------- decision and preset
* Cycles 0 to 3 of 250 ns from E0 = 100 ns take (q, half) = (0, 0), (1, 0),
* (1, 1) and (0, 1). Both change 2 ns after the rising edge, as from the latch.
vqsrc    qsrc    0  pwl(0 0 351.75n 0 352.25n {vdd} 851.75n {vdd} 852.25n 0)
xqa      qsrc    0 0 vdd vdd qb    sky130_fd_sc_hd__inv_1
xqb      qb      0 0 vdd vdd q     sky130_fd_sc_hd__inv_1
vhsrc    hsrc    0  pwl(0 0 601.75n 0 602.25n {vdd})
xha      hsrc    0 0 vdd vdd halfb sky130_fd_sc_hd__inv_1
xhb      halfb   0 0 vdd vdd half  sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- device under test
xdut     q qb half vrefp vrefn vcm dacap dacan dacbp dacbn vddc 0 fbdac

* ---------------------------------------------------------------- integrator input
* One Cs unit per node. Its bottom plate samples the CDS output during p1d and
* takes the DAC level during p2d. The CDS output steps between x = VFS and
* x = 0, so that every output reaches each of its levels by the largest step,
* 0.25 V. The top plate sits on a stand-in for the virtual ground.
vp1src   p1src   0  pulse(0 {vdd} 105.75n 0.5n 0.5n 119n 250n)
xp1a     p1src   0 0 vdd vdd p1db  sky130_fd_sc_hd__inv_1
xp1b     p1db    0 0 vdd vdd p1d   sky130_fd_sc_hd__inv_4
vp2src   p2src   0  pulse(0 {vdd} 229.75n 0.5n 0.5n 120n 250n)
xp2a     p2src   0 0 vdd vdd p2db  sky130_fd_sc_hd__inv_1
xp2b     p2db    0 0 vdd vdd p2d   sky130_fd_sc_hd__inv_4
vinpsrc  inpsrc  0  pwl(0 1.05 340n 1.05 341n 0.8 840n 0.8 841n 1.05)
vinnsrc  innsrc  0  pwl(0 0.55 340n 0.55 341n 0.8 840n 0.8 841n 0.55)
rinp     inpsrc  vinp  500
rinn     innsrc  vinn  500
vsumsrc  sumsrc  0  0.8
rsum     sumsrc  vsum  100

* Sampling and transfer switches of about 2 kOhm, and the Cs units
xsapn   dacap p2d  botap 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsapp   dacap p2db botap vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiapn   vinp  p1d  botap 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiapp   vinp  p1db botap vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap    botap vsum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsann   dacan p2d  botan 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsanp   dacan p2db botan vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiann   vinn  p1d  botan 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xianp   vinn  p1db botan vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcan    botan vsum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsbpn   dacbp p2d  botbp 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbpp   dacbp p2db botbp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibpn   vinp  p1d  botbp 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibpp   vinp  p1db botbp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbp    botbp vsum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsbnn   dacbn p2d  botbn 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbnp   dacbn p2db botbn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibnn   vinn  p1d  botbn 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibnp   vinn  p1db botbn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbn    botbn vsum sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ---------------------------------------------------------------- on-resistance
* Two more copies with every reference on one node that ramps across the
* reference range, and 1 uA drawn from each output. The first has every
* output on the references, the second on vcm.
vtest    vtest   0  pwl(0 0.55 100n 0.55 1100n 1.05)
xronref  vdd 0 0 vtest vtest vtest refap refan refbp refbn vdd 0 fbdac
xroncm   0 vdd 0 vtest vtest vtest cmap cman cmbp cmbn vdd 0 fbdac
irefap    refap  0  1u
irefan    refan  0  1u
irefbp    refbp  0  1u
irefbn    refbn  0  1u
icmap     cmap   0  1u
icman     cman   0  1u
icmbp     cmbp   0  1u
icmbn     cmbn   0  1u

.tran 0.1n 1120n

* ---------------------------------------------------------------- on-resistance
.meas tran ron_refap  max par('(v(vtest) - v(refap))/1u') from=100n to=1100n
.meas tran ron_refan  max par('(v(vtest) - v(refan))/1u') from=100n to=1100n
.meas tran ron_refbp  max par('(v(vtest) - v(refbp))/1u') from=100n to=1100n
.meas tran ron_refbn  max par('(v(vtest) - v(refbn))/1u') from=100n to=1100n
.meas tran ron_cmap   max par('(v(vtest) - v(cmap))/1u') from=100n to=1100n
.meas tran ron_cman   max par('(v(vtest) - v(cman))/1u') from=100n to=1100n
.meas tran ron_cmbp   max par('(v(vtest) - v(cmbp))/1u') from=100n to=1100n
.meas tran ron_cmbn   max par('(v(vtest) - v(cmbn))/1u') from=100n to=1100n
.meas tran ron_max_kohm param='max(ron_refap, max(ron_refan, max(ron_refbp, max(ron_refbn, max(ron_cmap, max(ron_cman, max(ron_cmbp, ron_cmbn)))))))*1e-3'

* ---------------------------------------------------------------- settling
* Error 80 ns after p2d rises, against the ideal level of each output
.meas tran dacap_0 find v(dacap) at=310n
.meas tran dacan_0 find v(dacan) at=310n
.meas tran dacbp_0 find v(dacbp) at=310n
.meas tran dacbn_0 find v(dacbn) at=310n
.meas tran vrefp_0 find v(vrefp) at=310n
.meas tran vrefn_0 find v(vrefn) at=310n
.meas tran vcm_0 find v(vcm) at=310n
.meas tran dacap_1 find v(dacap) at=560n
.meas tran dacan_1 find v(dacan) at=560n
.meas tran dacbp_1 find v(dacbp) at=560n
.meas tran dacbn_1 find v(dacbn) at=560n
.meas tran vrefp_1 find v(vrefp) at=560n
.meas tran vrefn_1 find v(vrefn) at=560n
.meas tran vcm_1 find v(vcm) at=560n
.meas tran dacap_2 find v(dacap) at=810n
.meas tran dacan_2 find v(dacan) at=810n
.meas tran dacbp_2 find v(dacbp) at=810n
.meas tran dacbn_2 find v(dacbn) at=810n
.meas tran vrefp_2 find v(vrefp) at=810n
.meas tran vrefn_2 find v(vrefn) at=810n
.meas tran vcm_2 find v(vcm) at=810n
.meas tran dacap_3 find v(dacap) at=1060n
.meas tran dacan_3 find v(dacan) at=1060n
.meas tran dacbp_3 find v(dacbp) at=1060n
.meas tran dacbn_3 find v(dacbn) at=1060n
.meas tran vrefp_3 find v(vrefp) at=1060n
.meas tran vrefn_3 find v(vrefn) at=1060n
.meas tran vcm_3 find v(vcm) at=1060n
.meas tran settle_error_uv param='max(abs(dacap_0 - 0.8), max(abs(dacan_0 - 0.8), max(abs(dacbp_0 - 0.8), max(abs(dacbn_0 - 0.8), max(abs(dacap_1 - 1.05), max(abs(dacan_1 - 0.55), max(abs(dacbp_1 - 1.05), max(abs(dacbn_1 - 0.55), max(abs(dacap_2 - 1.05), max(abs(dacan_2 - 0.55), max(abs(dacbp_2 - 0.8), max(abs(dacbn_2 - 0.8), max(abs(dacap_3 - 1.05), max(abs(dacan_3 - 0.55), max(abs(dacbp_3 - 0.8), abs(dacbn_3 - 0.8))))))))))))))))*1e6'
.meas tran switch_error_uv param='max(abs(dacap_0 - vcm_0), max(abs(dacan_0 - vcm_0), max(abs(dacbp_0 - vcm_0), max(abs(dacbn_0 - vcm_0), max(abs(dacap_1 - vrefp_1), max(abs(dacan_1 - vrefn_1), max(abs(dacbp_1 - vrefp_1), max(abs(dacbn_1 - vrefn_1), max(abs(dacap_2 - vrefp_2), max(abs(dacan_2 - vrefn_2), max(abs(dacbp_2 - vcm_2), max(abs(dacbn_2 - vcm_2), max(abs(dacap_3 - vrefp_3), max(abs(dacan_3 - vrefn_3), max(abs(dacbp_3 - vcm_3), abs(dacbn_3 - vcm_3))))))))))))))))*1e6'

* ---------------------------------------------------------------- supply current
.meas tran idd_avg avg i(vddc) from=100n to=1100n
.meas tran idd_ua param='-idd_avg*1e6'
.end
