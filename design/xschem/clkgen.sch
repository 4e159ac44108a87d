v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen.sch: non-overlapping two-phase clock generator} -900 -1100 0 0 0.4 0.4 {}
C {devices/ipin.sym} -900 -1000 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -900 -960 0 0 {name=p2 lab=en}
C {devices/opin.sym} -900 -920 0 0 {name=p3 lab=c1}
C {devices/opin.sym} -900 -880 0 0 {name=p4 lab=c1b}
C {devices/opin.sym} -900 -840 0 0 {name=p5 lab=c2}
C {devices/opin.sym} -900 -800 0 0 {name=p6 lab=c2b}
C {devices/opin.sym} -900 -760 0 0 {name=p7 lab=p1}
C {devices/opin.sym} -900 -720 0 0 {name=p8 lab=p1b}
C {devices/opin.sym} -900 -680 0 0 {name=p9 lab=p1d}
C {devices/opin.sym} -900 -640 0 0 {name=p10 lab=p1db}
C {devices/opin.sym} -900 -600 0 0 {name=p11 lab=p2}
C {devices/opin.sym} -900 -560 0 0 {name=p12 lab=p2b}
C {devices/opin.sym} -900 -520 0 0 {name=p13 lab=p2d}
C {devices/opin.sym} -900 -480 0 0 {name=p14 lab=p2db}
C {devices/iopin.sym} -900 -440 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -900 -400 0 0 {name=p16 lab=vss}
T {clock input} -500 -1020 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -460 -940 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -500 -940 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -420 -940 0 1 {name=l2 sig_type=std_logic lab=ckb}
T {minimum, 10 fF of gates} -500 -910 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -260 -940 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -300 -940 0 0 {name=l3 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -220 -940 0 1 {name=l4 sig_type=std_logic lab=ck}
T {minimum, 10 fF of gates} -300 -910 0 0 0.2 0.2 {}
T {delay line} -500 -820 0 0 0.3 0.3 {}
T {ckd1 is ck delayed by the p1d delay, and ckd2 by that plus the non-overlap gap. Each stage charges} -500 -790 0 0 0.25 0.25 {}
T {its load through a long device with its gate on a rail, which keeps the energy low.} -500 -765 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -460 -640 0 0 {name=MP1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -440 -610 0 1 {name=l5 sig_type=std_logic lab=dly1p}
C {devices/lab_pin.sym} -480 -640 0 0 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -440 -670 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -440 -640 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum switch} -420 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -460 -540 0 0 {name=MP2
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -440 -510 0 1 {name=l9 sig_type=std_logic lab=dly1}
C {devices/lab_pin.sym} -480 -540 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -440 -570 0 1 {name=l11 sig_type=std_logic lab=dly1p}
C {devices/lab_pin.sym} -440 -540 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {L = 1 pull-up, 1.2 ns a stage} -420 -512 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -460 -420 0 0 {name=MN2
L=4
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -440 -450 0 1 {name=l13 sig_type=std_logic lab=dly1}
C {devices/lab_pin.sym} -480 -420 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -440 -390 0 1 {name=l15 sig_type=std_logic lab=dly1n}
C {devices/lab_pin.sym} -440 -420 0 1 {name=l16 sig_type=std_logic lab=vss}
T {L = 4 pull-down, 1.2 ns a stage} -420 -392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -460 -320 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -440 -350 0 1 {name=l17 sig_type=std_logic lab=dly1n}
C {devices/lab_pin.sym} -480 -320 0 0 {name=l18 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -440 -290 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -440 -320 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum switch} -420 -292 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -640 0 0 {name=MP3
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -610 0 1 {name=l21 sig_type=std_logic lab=dly2p}
C {devices/lab_pin.sym} -60 -640 0 0 {name=l22 sig_type=std_logic lab=dly1}
C {devices/lab_pin.sym} -20 -670 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -640 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {minimum switch} 0 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -540 0 0 {name=MP4
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -510 0 1 {name=l25 sig_type=std_logic lab=dly2}
C {devices/lab_pin.sym} -60 -540 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -570 0 1 {name=l27 sig_type=std_logic lab=dly2p}
C {devices/lab_pin.sym} -20 -540 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {L = 1 pull-up, 1.2 ns a stage} 0 -512 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 -420 0 0 {name=MN4
L=4
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -450 0 1 {name=l29 sig_type=std_logic lab=dly2}
C {devices/lab_pin.sym} -60 -420 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -390 0 1 {name=l31 sig_type=std_logic lab=dly2n}
C {devices/lab_pin.sym} -20 -420 0 1 {name=l32 sig_type=std_logic lab=vss}
T {L = 4 pull-down, 1.2 ns a stage} 0 -392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 -320 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -350 0 1 {name=l33 sig_type=std_logic lab=dly2n}
C {devices/lab_pin.sym} -60 -320 0 0 {name=l34 sig_type=std_logic lab=dly1}
C {devices/lab_pin.sym} -20 -290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -320 0 1 {name=l36 sig_type=std_logic lab=vss}
T {minimum switch} 0 -292 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -640 0 0 {name=MP5
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -610 0 1 {name=l37 sig_type=std_logic lab=dly3p}
C {devices/lab_pin.sym} 360 -640 0 0 {name=l38 sig_type=std_logic lab=ckd1}
C {devices/lab_pin.sym} 400 -670 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -640 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {minimum switch} 420 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -540 0 0 {name=MP6
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -510 0 1 {name=l41 sig_type=std_logic lab=dly3}
C {devices/lab_pin.sym} 360 -540 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -570 0 1 {name=l43 sig_type=std_logic lab=dly3p}
C {devices/lab_pin.sym} 400 -540 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {L = 1 pull-up, 1.2 ns a stage} 420 -512 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -420 0 0 {name=MN6
L=4
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -450 0 1 {name=l45 sig_type=std_logic lab=dly3}
C {devices/lab_pin.sym} 360 -420 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -390 0 1 {name=l47 sig_type=std_logic lab=dly3n}
C {devices/lab_pin.sym} 400 -420 0 1 {name=l48 sig_type=std_logic lab=vss}
T {L = 4 pull-down, 1.2 ns a stage} 420 -392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -320 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -350 0 1 {name=l49 sig_type=std_logic lab=dly3n}
C {devices/lab_pin.sym} 360 -320 0 0 {name=l50 sig_type=std_logic lab=ckd1}
C {devices/lab_pin.sym} 400 -290 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -320 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum switch} 420 -292 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -640 0 0 {name=MP7
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -610 0 1 {name=l53 sig_type=std_logic lab=dly4p}
C {devices/lab_pin.sym} 780 -640 0 0 {name=l54 sig_type=std_logic lab=dly3}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -640 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {minimum switch} 840 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -540 0 0 {name=MP8
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -510 0 1 {name=l57 sig_type=std_logic lab=dly4}
C {devices/lab_pin.sym} 780 -540 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l59 sig_type=std_logic lab=dly4p}
C {devices/lab_pin.sym} 820 -540 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {L = 1 pull-up, 1.2 ns a stage} 840 -512 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -420 0 0 {name=MN8
L=4
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l61 sig_type=std_logic lab=dly4}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l63 sig_type=std_logic lab=dly4n}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l64 sig_type=std_logic lab=vss}
T {L = 4 pull-down, 1.2 ns a stage} 840 -392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -320 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l65 sig_type=std_logic lab=dly4n}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l66 sig_type=std_logic lab=dly3}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l68 sig_type=std_logic lab=vss}
T {minimum switch} 840 -292 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -640 0 0 {name=MP9
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -610 0 1 {name=l69 sig_type=std_logic lab=dly5p}
C {devices/lab_pin.sym} 1200 -640 0 0 {name=l70 sig_type=std_logic lab=dly4}
C {devices/lab_pin.sym} 1240 -670 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 -640 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {minimum switch} 1260 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -540 0 0 {name=MP10
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -510 0 1 {name=l73 sig_type=std_logic lab=dly5}
C {devices/lab_pin.sym} 1200 -540 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 -570 0 1 {name=l75 sig_type=std_logic lab=dly5p}
C {devices/lab_pin.sym} 1240 -540 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {L = 1 pull-up, 1.2 ns a stage} 1260 -512 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -420 0 0 {name=MN10
L=4
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -450 0 1 {name=l77 sig_type=std_logic lab=dly5}
C {devices/lab_pin.sym} 1200 -420 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 -390 0 1 {name=l79 sig_type=std_logic lab=dly5n}
C {devices/lab_pin.sym} 1240 -420 0 1 {name=l80 sig_type=std_logic lab=vss}
T {L = 4 pull-down, 1.2 ns a stage} 1260 -392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -320 0 0 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -350 0 1 {name=l81 sig_type=std_logic lab=dly5n}
C {devices/lab_pin.sym} 1200 -320 0 0 {name=l82 sig_type=std_logic lab=dly4}
C {devices/lab_pin.sym} 1240 -290 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 -320 0 1 {name=l84 sig_type=std_logic lab=vss}
T {minimum switch} 1260 -292 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1640 -560 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1600 -560 0 0 {name=l85 sig_type=std_logic lab=dly2}
C {devices/lab_pin.sym} 1680 -560 0 1 {name=l86 sig_type=std_logic lab=ckd1b}
T {squares the edge after two stages} 1600 -530 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1840 -560 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1800 -560 0 0 {name=l87 sig_type=std_logic lab=ckd1b}
C {devices/lab_pin.sym} 1880 -560 0 1 {name=l88 sig_type=std_logic lab=ckd1}
T {minimum} 1800 -530 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1640 -400 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1600 -400 0 0 {name=l89 sig_type=std_logic lab=dly5}
C {devices/lab_pin.sym} 1680 -400 0 1 {name=l90 sig_type=std_logic lab=ckd2}
T {squares the edge after five stages} 1600 -370 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1840 -400 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1800 -400 0 0 {name=l91 sig_type=std_logic lab=ckd2}
C {devices/lab_pin.sym} 1880 -400 0 1 {name=l92 sig_type=std_logic lab=ckd2b}
T {minimum} 1800 -370 0 0 0.2 0.2 {}
T {phase gating} -500 -220 0 0 0.3 0.3 {}
T {en must settle before ckd2 rises, about 5 ns after the clock edge at ff_hot. en2 is en taken on the} -500 -190 0 0 0.25 0.25 {}
T {falling edge, so the first enabled cycle holds a whole p1 and p2 and the next after en falls neither.} -500 -165 0 0 0.25 0.25 {}
C {sky130_stdcells/dfxtp_1.sym} -400 -60 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -490 -70 0 0 {name=l93 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -490 -50 0 0 {name=l94 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -310 -70 0 1 {name=l95 sig_type=std_logic lab=en2}
T {en on the falling edge} -440 -30 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} -60 -40 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -120 -60 0 0 {name=l96 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l97 sig_type=std_logic lab=ckd2}
C {devices/lab_pin.sym} 0 -40 0 1 {name=l98 sig_type=std_logic lab=nc1}
T {minimum, drives 15 fF} -100 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 360 -40 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 300 -60 0 0 {name=l99 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l100 sig_type=std_logic lab=ckd2b}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l101 sig_type=std_logic lab=nc2}
T {minimum, drives 15 fF} 320 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 780 -40 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 720 -80 0 0 {name=l102 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 720 -40 0 0 {name=l103 sig_type=std_logic lab=ckd2}
C {devices/lab_pin.sym} 720 0 0 0 {name=l104 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 840 -40 0 1 {name=l105 sig_type=std_logic lab=np1}
T {minimum, drives 15 fF} 740 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 1200 -40 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1140 -80 0 0 {name=l106 sig_type=std_logic lab=ckd1}
C {devices/lab_pin.sym} 1140 -40 0 0 {name=l107 sig_type=std_logic lab=ckd2}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l108 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1260 -40 0 1 {name=l109 sig_type=std_logic lab=np1d}
T {minimum, drives 15 fF} 1160 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 1620 -40 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 -80 0 0 {name=l110 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1560 -40 0 0 {name=l111 sig_type=std_logic lab=ckd2b}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l112 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 1680 -40 0 1 {name=l113 sig_type=std_logic lab=np2}
T {minimum, drives 15 fF} 1580 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 2040 -40 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l114 sig_type=std_logic lab=ckd1b}
C {devices/lab_pin.sym} 1980 -40 0 0 {name=l115 sig_type=std_logic lab=ckd2b}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l116 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 2100 -40 0 1 {name=l117 sig_type=std_logic lab=np2d}
T {minimum, drives 15 fF} 2000 -10 0 0 0.2 0.2 {}
T {output drivers} -500 100 0 0 0.3 0.3 {}
T {The always-on pass gate matches the extra inverter of the complement, so both switch together.} -500 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 240 0 0 {name=MN11
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 210 0 1 {name=l118 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} -420 240 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 270 0 1 {name=l120 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} -380 240 0 1 {name=l121 sig_type=std_logic lab=vss}
T {minimum, about one inverter delay} -360 268 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 360 0 0 {name=MP11
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 390 0 1 {name=l122 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} -420 360 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 330 0 1 {name=l124 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} -380 360 0 1 {name=l125 sig_type=std_logic lab=vdd}
T {minimum, with its nfet} -360 388 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -400 480 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -440 480 0 0 {name=l128 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} -360 480 0 1 {name=l129 sig_type=std_logic lab=ic1}
T {minimum} -440 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 240 0 0 {name=MN12
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 210 0 1 {name=l132 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 100 240 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 270 0 1 {name=l134 sig_type=std_logic lab=nc2}
C {devices/lab_pin.sym} 140 240 0 1 {name=l135 sig_type=std_logic lab=vss}
T {minimum, about one inverter delay} 160 268 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 360 0 0 {name=MP12
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 390 0 1 {name=l136 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 100 360 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 330 0 1 {name=l138 sig_type=std_logic lab=nc2}
C {devices/lab_pin.sym} 140 360 0 1 {name=l139 sig_type=std_logic lab=vdd}
T {minimum, with its nfet} 160 388 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 120 480 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 80 480 0 0 {name=l142 sig_type=std_logic lab=nc2}
C {devices/lab_pin.sym} 160 480 0 1 {name=l143 sig_type=std_logic lab=ic2}
T {minimum} 80 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 240 0 0 {name=MN13
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 210 0 1 {name=l146 sig_type=std_logic lab=tp1}
C {devices/lab_pin.sym} 620 240 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 270 0 1 {name=l148 sig_type=std_logic lab=np1}
C {devices/lab_pin.sym} 660 240 0 1 {name=l149 sig_type=std_logic lab=vss}
T {minimum, about one inverter delay} 680 268 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 360 0 0 {name=MP13
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 390 0 1 {name=l150 sig_type=std_logic lab=tp1}
C {devices/lab_pin.sym} 620 360 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 330 0 1 {name=l152 sig_type=std_logic lab=np1}
C {devices/lab_pin.sym} 660 360 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {minimum, with its nfet} 680 388 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 640 480 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 600 480 0 0 {name=l156 sig_type=std_logic lab=np1}
C {devices/lab_pin.sym} 680 480 0 1 {name=l157 sig_type=std_logic lab=ip1}
T {minimum} 600 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 240 0 0 {name=MN14
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 210 0 1 {name=l160 sig_type=std_logic lab=tp1d}
C {devices/lab_pin.sym} 1140 240 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l162 sig_type=std_logic lab=np1d}
C {devices/lab_pin.sym} 1180 240 0 1 {name=l163 sig_type=std_logic lab=vss}
T {minimum, about one inverter delay} 1200 268 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 360 0 0 {name=MP14
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 390 0 1 {name=l164 sig_type=std_logic lab=tp1d}
C {devices/lab_pin.sym} 1140 360 0 0 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l166 sig_type=std_logic lab=np1d}
C {devices/lab_pin.sym} 1180 360 0 1 {name=l167 sig_type=std_logic lab=vdd}
T {minimum, with its nfet} 1200 388 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1160 480 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1120 480 0 0 {name=l170 sig_type=std_logic lab=np1d}
C {devices/lab_pin.sym} 1200 480 0 1 {name=l171 sig_type=std_logic lab=ip1d}
T {minimum} 1120 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 240 0 0 {name=MN15
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l174 sig_type=std_logic lab=tp2}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l176 sig_type=std_logic lab=np2}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l177 sig_type=std_logic lab=vss}
T {minimum, about one inverter delay} 1720 268 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 360 0 0 {name=MP15
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 390 0 1 {name=l178 sig_type=std_logic lab=tp2}
C {devices/lab_pin.sym} 1660 360 0 0 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l180 sig_type=std_logic lab=np2}
C {devices/lab_pin.sym} 1700 360 0 1 {name=l181 sig_type=std_logic lab=vdd}
T {minimum, with its nfet} 1720 388 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1680 480 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1640 480 0 0 {name=l184 sig_type=std_logic lab=np2}
C {devices/lab_pin.sym} 1720 480 0 1 {name=l185 sig_type=std_logic lab=ip2}
T {minimum} 1640 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 240 0 0 {name=MN16
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 210 0 1 {name=l188 sig_type=std_logic lab=tp2d}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l190 sig_type=std_logic lab=np2d}
C {devices/lab_pin.sym} 2220 240 0 1 {name=l191 sig_type=std_logic lab=vss}
T {minimum, about one inverter delay} 2240 268 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 360 0 0 {name=MP16
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 390 0 1 {name=l192 sig_type=std_logic lab=tp2d}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l194 sig_type=std_logic lab=np2d}
C {devices/lab_pin.sym} 2220 360 0 1 {name=l195 sig_type=std_logic lab=vdd}
T {minimum, with its nfet} 2240 388 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2200 480 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2160 480 0 0 {name=l198 sig_type=std_logic lab=np2d}
C {devices/lab_pin.sym} 2240 480 0 1 {name=l199 sig_type=std_logic lab=ip2d}
T {minimum} 2160 510 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 700 0 0 {name=C1
m=1
value=3f}
C {devices/lab_pin.sym} -400 670 0 1 {name=l202 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -400 730 0 1 {name=l203 sig_type=std_logic lab=vss}
T {estimated wire load} -370 690 0 0 0.25 0.25 {}
C {devices/capa.sym} -100 700 0 0 {name=C2
m=1
value=3f}
C {devices/lab_pin.sym} -100 670 0 1 {name=l204 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -100 730 0 1 {name=l205 sig_type=std_logic lab=vss}
T {estimated wire load} -70 690 0 0 0.25 0.25 {}
C {devices/capa.sym} 200 700 0 0 {name=C3
m=1
value=3f}
C {devices/lab_pin.sym} 200 670 0 1 {name=l206 sig_type=std_logic lab=ckd2}
C {devices/lab_pin.sym} 200 730 0 1 {name=l207 sig_type=std_logic lab=vss}
T {estimated wire load} 230 690 0 0 0.25 0.25 {}
C {devices/capa.sym} 500 700 0 0 {name=C4
m=1
value=3f}
C {devices/lab_pin.sym} 500 670 0 1 {name=l208 sig_type=std_logic lab=ckd2b}
C {devices/lab_pin.sym} 500 730 0 1 {name=l209 sig_type=std_logic lab=vss}
T {estimated wire load} 530 690 0 0 0.25 0.25 {}
C {devices/capa.sym} 800 700 0 0 {name=C5
m=1
value=3f}
C {devices/lab_pin.sym} 800 670 0 1 {name=l210 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 800 730 0 1 {name=l211 sig_type=std_logic lab=vss}
T {estimated wire load} 830 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 260 0 0 {name=Mx14n
L=0.15
W=2.6
nf=4
mult=1
ad=0.377
as=0.5655
pd=3.76
ps=5.64
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 230 0 0 {name=lq1 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 3380 260 0 0 {name=lq2 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} 3420 290 0 0 {name=lq3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 260 0 0 {name=lq4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 140 0 0 {name=Mx14p
L=0.15
W=4
nf=4
mult=1
ad=0.58
as=0.87
pd=5.16
ps=7.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 170 0 0 {name=lq5 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 3380 140 0 0 {name=lq6 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} 3420 110 0 0 {name=lq7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 140 0 0 {name=lq8 sig_type=std_logic lab=vdd}
T {50 fF under 0.5 ns, fingers as the kit's inv_4} 3380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 260 0 0 {name=Mx16n
L=0.15
W=2.6
nf=4
mult=1
ad=0.377
as=0.5655
pd=3.76
ps=5.64
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 230 0 0 {name=lq9 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 3680 260 0 0 {name=lq10 sig_type=std_logic lab=ic1}
C {devices/lab_pin.sym} 3720 290 0 0 {name=lq11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 260 0 0 {name=lq12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 140 0 0 {name=Mx16p
L=0.15
W=4
nf=4
mult=1
ad=0.58
as=0.87
pd=5.16
ps=7.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 170 0 0 {name=lq13 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 3680 140 0 0 {name=lq14 sig_type=std_logic lab=ic1}
C {devices/lab_pin.sym} 3720 110 0 0 {name=lq15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 140 0 0 {name=lq16 sig_type=std_logic lab=vdd}
T {50 fF under 0.5 ns, fingers as the kit's inv_4} 3680 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 260 0 0 {name=Mx17n
L=0.15
W=2.6
nf=4
mult=1
ad=0.377
as=0.5655
pd=3.76
ps=5.64
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 230 0 0 {name=lq17 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3980 260 0 0 {name=lq18 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 4020 290 0 0 {name=lq19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 260 0 0 {name=lq20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 140 0 0 {name=Mx17p
L=0.15
W=4
nf=4
mult=1
ad=0.58
as=0.87
pd=5.16
ps=7.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 170 0 0 {name=lq21 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 3980 140 0 0 {name=lq22 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 4020 110 0 0 {name=lq23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 140 0 0 {name=lq24 sig_type=std_logic lab=vdd}
T {50 fF under 0.5 ns, fingers as the kit's inv_4} 3980 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 260 0 0 {name=Mx19n
L=0.15
W=2.6
nf=4
mult=1
ad=0.377
as=0.5655
pd=3.76
ps=5.64
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 230 0 0 {name=lq25 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 4280 260 0 0 {name=lq26 sig_type=std_logic lab=ic2}
C {devices/lab_pin.sym} 4320 290 0 0 {name=lq27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4320 260 0 0 {name=lq28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4300 140 0 0 {name=Mx19p
L=0.15
W=4
nf=4
mult=1
ad=0.58
as=0.87
pd=5.16
ps=7.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 170 0 0 {name=lq29 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 4280 140 0 0 {name=lq30 sig_type=std_logic lab=ic2}
C {devices/lab_pin.sym} 4320 110 0 0 {name=lq31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4320 140 0 0 {name=lq32 sig_type=std_logic lab=vdd}
T {50 fF under 0.5 ns, fingers as the kit's inv_4} 4280 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 260 0 0 {name=Mx20n
L=0.15
W=3.9
nf=6
mult=1
ad=0.5655
as=0.754
pd=5.64
ps=7.52
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4620 230 0 0 {name=lq33 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 4580 260 0 0 {name=lq34 sig_type=std_logic lab=tp1}
C {devices/lab_pin.sym} 4620 290 0 0 {name=lq35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4620 260 0 0 {name=lq36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 140 0 0 {name=Mx20p
L=0.15
W=6
nf=6
mult=1
ad=0.87
as=1.16
pd=7.74
ps=10.32
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4620 170 0 0 {name=lq37 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 4580 140 0 0 {name=lq38 sig_type=std_logic lab=tp1}
C {devices/lab_pin.sym} 4620 110 0 0 {name=lq39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4620 140 0 0 {name=lq40 sig_type=std_logic lab=vdd}
T {70 fF under 0.5 ns, fingers as the kit's inv_6} 4580 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 260 0 0 {name=Mx22n
L=0.15
W=2.6
nf=4
mult=1
ad=0.377
as=0.5655
pd=3.76
ps=5.64
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 230 0 0 {name=lq41 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 4880 260 0 0 {name=lq42 sig_type=std_logic lab=ip1}
C {devices/lab_pin.sym} 4920 290 0 0 {name=lq43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4920 260 0 0 {name=lq44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 140 0 0 {name=Mx22p
L=0.15
W=4
nf=4
mult=1
ad=0.58
as=0.87
pd=5.16
ps=7.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 170 0 0 {name=lq45 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 4880 140 0 0 {name=lq46 sig_type=std_logic lab=ip1}
C {devices/lab_pin.sym} 4920 110 0 0 {name=lq47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4920 140 0 0 {name=lq48 sig_type=std_logic lab=vdd}
T {50 fF under 0.5 ns, fingers as the kit's inv_4} 4880 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 560 0 0 {name=Mx23n
L=0.15
W=2.6
nf=4
mult=1
ad=0.377
as=0.5655
pd=3.76
ps=5.64
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 530 0 0 {name=lq49 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 3380 560 0 0 {name=lq50 sig_type=std_logic lab=tp1d}
C {devices/lab_pin.sym} 3420 590 0 0 {name=lq51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 560 0 0 {name=lq52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 440 0 0 {name=Mx23p
L=0.15
W=4
nf=4
mult=1
ad=0.58
as=0.87
pd=5.16
ps=7.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 470 0 0 {name=lq53 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 3380 440 0 0 {name=lq54 sig_type=std_logic lab=tp1d}
C {devices/lab_pin.sym} 3420 410 0 0 {name=lq55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 440 0 0 {name=lq56 sig_type=std_logic lab=vdd}
T {50 fF under 0.5 ns, fingers as the kit's inv_4} 3380 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 560 0 0 {name=Mx25n
L=0.15
W=2.6
nf=4
mult=1
ad=0.377
as=0.5655
pd=3.76
ps=5.64
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 530 0 0 {name=lq57 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 3680 560 0 0 {name=lq58 sig_type=std_logic lab=ip1d}
C {devices/lab_pin.sym} 3720 590 0 0 {name=lq59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 560 0 0 {name=lq60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 440 0 0 {name=Mx25p
L=0.15
W=4
nf=4
mult=1
ad=0.58
as=0.87
pd=5.16
ps=7.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 470 0 0 {name=lq61 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 3680 440 0 0 {name=lq62 sig_type=std_logic lab=ip1d}
C {devices/lab_pin.sym} 3720 410 0 0 {name=lq63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 440 0 0 {name=lq64 sig_type=std_logic lab=vdd}
T {50 fF under 0.5 ns, fingers as the kit's inv_4} 3680 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 560 0 0 {name=Mx26n
L=0.15
W=2.6
nf=4
mult=1
ad=0.377
as=0.5655
pd=3.76
ps=5.64
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 530 0 0 {name=lq65 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3980 560 0 0 {name=lq66 sig_type=std_logic lab=tp2}
C {devices/lab_pin.sym} 4020 590 0 0 {name=lq67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 560 0 0 {name=lq68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 440 0 0 {name=Mx26p
L=0.15
W=4
nf=4
mult=1
ad=0.58
as=0.87
pd=5.16
ps=7.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 470 0 0 {name=lq69 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3980 440 0 0 {name=lq70 sig_type=std_logic lab=tp2}
C {devices/lab_pin.sym} 4020 410 0 0 {name=lq71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 440 0 0 {name=lq72 sig_type=std_logic lab=vdd}
T {50 fF under 0.5 ns, fingers as the kit's inv_4} 3980 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 560 0 0 {name=Mx28n
L=0.15
W=2.6
nf=4
mult=1
ad=0.377
as=0.5655
pd=3.76
ps=5.64
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 530 0 0 {name=lq73 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 4280 560 0 0 {name=lq74 sig_type=std_logic lab=ip2}
C {devices/lab_pin.sym} 4320 590 0 0 {name=lq75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4320 560 0 0 {name=lq76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4300 440 0 0 {name=Mx28p
L=0.15
W=4
nf=4
mult=1
ad=0.58
as=0.87
pd=5.16
ps=7.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 470 0 0 {name=lq77 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 4280 440 0 0 {name=lq78 sig_type=std_logic lab=ip2}
C {devices/lab_pin.sym} 4320 410 0 0 {name=lq79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4320 440 0 0 {name=lq80 sig_type=std_logic lab=vdd}
T {50 fF under 0.5 ns, fingers as the kit's inv_4} 4280 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 560 0 0 {name=Mx29n
L=0.15
W=2.6
nf=4
mult=1
ad=0.377
as=0.5655
pd=3.76
ps=5.64
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4620 530 0 0 {name=lq81 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 4580 560 0 0 {name=lq82 sig_type=std_logic lab=tp2d}
C {devices/lab_pin.sym} 4620 590 0 0 {name=lq83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4620 560 0 0 {name=lq84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 440 0 0 {name=Mx29p
L=0.15
W=4
nf=4
mult=1
ad=0.58
as=0.87
pd=5.16
ps=7.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4620 470 0 0 {name=lq85 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 4580 440 0 0 {name=lq86 sig_type=std_logic lab=tp2d}
C {devices/lab_pin.sym} 4620 410 0 0 {name=lq87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4620 440 0 0 {name=lq88 sig_type=std_logic lab=vdd}
T {50 fF under 0.5 ns, fingers as the kit's inv_4} 4580 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 560 0 0 {name=Mx31n
L=0.15
W=2.6
nf=4
mult=1
ad=0.377
as=0.5655
pd=3.76
ps=5.64
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 530 0 0 {name=lq89 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 4880 560 0 0 {name=lq90 sig_type=std_logic lab=ip2d}
C {devices/lab_pin.sym} 4920 590 0 0 {name=lq91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4920 560 0 0 {name=lq92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 440 0 0 {name=Mx31p
L=0.15
W=4
nf=4
mult=1
ad=0.58
as=0.87
pd=5.16
ps=7.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 470 0 0 {name=lq93 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 4880 440 0 0 {name=lq94 sig_type=std_logic lab=ip2d}
C {devices/lab_pin.sym} 4920 410 0 0 {name=lq95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4920 440 0 0 {name=lq96 sig_type=std_logic lab=vdd}
T {50 fF under 0.5 ns, fingers as the kit's inv_4} 4880 610 0 0 0.2 0.2 {}
