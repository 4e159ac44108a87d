* Generated from design/xschem/integrator.sch by xschem (make netlists). Edit the schematic, not this file.
.subckt integrator vinp vinn dacap dacan dacbp dacbn outp outn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vcm c1 c1b c2 c2b vbn vbp
+ vcn vcp vdd vss
*.PININFO vinp:I vinn:I dacap:I dacan:I dacbp:I dacbn:I outp:O outn:O p1:I p1b:I p1d:I p1db:I p2:I p2b:I p2d:I p2db:I rst:I rstb:I
*+ vcm:I c1:I c1b:I c2:I c2b:I vbn:I vbp:I vcn:I vcp:I vdd:B vss:B
XMinapn vinp p1d la_p vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMinapp vinp p1db la_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMdacapn dacap p2d la_p vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMdacapp dacap p2db la_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMcmapn ra_p p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMcmapp ra_p p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMsumapn ra_p p2 sum_p vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMsumapp ra_p p2b sum_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XCsap ra_p la_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XMinbpn vinp p1d lb_p vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMinbpp vinp p1db lb_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMdacbpn dacbp p2d lb_p vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMdacbpp dacbp p2db lb_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMcmbpn rb_p p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMcmbpp rb_p p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMsumbpn rb_p p2 sum_p vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMsumbpp rb_p p2b sum_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XCsbp rb_p lb_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XMinann vinn p1d la_n vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMinanp vinn p1db la_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMdacann dacan p2d la_n vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMdacanp dacan p2db la_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMcmann ra_n p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMcmanp ra_n p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMsumann ra_n p2 sum_n vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMsumanp ra_n p2b sum_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XCsan ra_n la_n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XMinbnn vinn p1d lb_n vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMinbnp vinn p1db lb_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMdacbnn dacbn p2d lb_n vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMdacbnp dacbn p2db lb_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMcmbnn rb_n p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMcmbnp rb_n p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMsumbnn rb_n p2 sum_n vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMsumbnp rb_n p2b sum_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XCsbn rb_n lb_n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCi0p sum_p outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCi1p sum_p outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCi2p sum_p outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCi3p sum_p outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XMrstpn sum_p rst outp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMrstpp sum_p rstb outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XCi0n sum_n outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCi1n sum_n outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCi2n sum_n outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCi3n sum_n outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XMrstnn sum_n rst outn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMrstnp sum_n rstb outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
x1 sum_n sum_p outp outn vcm c1 c1b c2 c2b vbn vbp vcn vcp vdd vss ota
.ends
