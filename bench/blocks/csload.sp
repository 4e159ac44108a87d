* csload.sp: column line sink current over the line swing
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/csload.spice
.param vdd=1.8

* ---------------------------------------------------------------- supply and bias
vdd     vdd  0  {vdd}
iref    vdd  vbl 1u
xdiode  vbl  vbl 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- line
vpix    pix  0  1.1
xdut    pix  vbl 0 csload

.dc vpix 0.3 1.4 0.01
.meas dc line_dark_ua  find par('-i(vpix)*1e6') at={vdd-0.7}
.meas dc line_full_ua  find par('-i(vpix)*1e6') at={vdd-1.3}

* ---------------------------------------------------------------- CPU time
.control
rusage all
.endc
.end
