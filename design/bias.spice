* Generated from design/xschem/bias.sch by xschem (make netlists). Edit the schematic, not this file.
.subckt bias ibias vbl vbn vbp vcn vcp vdd vss
*.PININFO ibias:B vbl:O vbn:O vbp:O vcn:O vcp:O vdd:B vss:B
XM1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
+ mult=1 m=1
XM2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
+ mult=1 m=1
XM3 vbl ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
+ mult=1 m=1
XM4 vbl ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
+ mult=1 m=1
XM5 vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
+ mult=1 m=1
XM6 vcn ibias vdd vdd sky130_fd_pr__pfet_01v8 L=15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
+ mult=1 m=1
XM7 vbl vbl vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
+ m=1
XM8 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
+ m=1
XM9 vcn vcn vcs vss sky130_fd_pr__nfet_01v8 L=2.8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0
+ sd=0 mult=1 m=1
XM10 vcs vcs vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0
+ sd=0 mult=1 m=1
XM11 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
+ mult=1 m=1
XM12 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
+ mult=1 m=1
XM13 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XM14 vbp vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
+ mult=1 m=1
XM15 vbp vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
+ mult=1 m=1
XM16 vcp vbn vss vss sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
+ mult=1 m=1
XC2 vcn vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XC3 vdd vcp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
C4 vbl vss 10f m=1
C5 vbn vss 10f m=1
C6 vbp vss 10f m=1
C7 vcn vss 10f m=1
C8 vcp vss 10f m=1
XC9 vdd kick sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XM17 kick vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
+ mult=1 m=1
XM18 kick_feed ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.0967 nrs=0.0967 sa=0 sb=0
+ sd=0 mult=8 m=8
XM19 kick_feed kick vbn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0
+ sd=0 mult=1 m=1
XM20 vbp kick vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0
+ sd=0 mult=1 m=1
XM21 vcp kick vss vss sky130_fd_pr__nfet_01v8 L=12 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0
+ sd=0 mult=1 m=1
C10 kick vss 5f m=1
.ends
