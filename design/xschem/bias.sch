v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch: column bias from one 1 uA reference} -600 -480 0 0 0.4 0.4 {}
T {reference and PMOS mirrors} -40 -120 0 0 0.3 0.3 {}
T {two 3/4 PMOS units, the 1 uA reference} -60 45 0 0 0.2 0.2 {}
T {as M1} 180 45 0 0 0.2 0.2 {}
T {two units, 1 uA into vbl} 420 45 0 0 0.2 0.2 {}
T {as M3} 660 45 0 0 0.2 0.2 {}
T {one unit, 0.5 uA into vbn} 900 45 0 0 0.2 0.2 {}
T {L = 15, about 0.2 uA into vcn} 1140 45 0 0 0.2 0.2 {}
T {NMOS diodes} -40 320 0 0 0.3 0.3 {}
T {1/4, the diode that csload mirrors} 420 525 0 0 0.2 0.2 {}
T {2/8 NMOS unit of the OTA, 0.5 uA} 900 525 0 0 0.2 0.2 {}
T {0.42/2.8, cascode replica} 1140 525 0 0 0.2 0.2 {}
T {wide lvt, puts the sink drains near 0.3 V} 1140 765 0 0 0.2 0.2 {}
T {PMOS diodes} 1640 -120 0 0 0.3 0.3 {}
T {two 1.5/6 units as the OTA sources, 1 uA, so vbp follows a 5 us ramp} 1620 45 0 0 0.2 0.2 {}
T {as M11} 1860 45 0 0 0.2 0.2 {}
T {lvt 0.42/10, top source Vsd near 0.3 V} 2100 45 0 0 0.2 0.2 {}
T {two 2/8 units, 1 uA} 1620 525 0 0 0.2 0.2 {}
T {as M14} 1860 525 0 0 0.2 0.2 {}
T {L = 20, about 0.2 uA} 2100 525 0 0 0.2 0.2 {}
T {decoupling} -40 1040 0 0 0.3 0.3 {}
T {200 fF, cascode gate} 180 1245 0 0 0.2 0.2 {}
T {200 fF, cascode gate} 420 1245 0 0 0.2 0.2 {}
T {vbp has no capacitor: the OTA gates give it about 3 pF to vdd.} -40 1440 0 0 0.2 0.2 {}
T {estimated wire load} 900 1245 0 0 0.2 0.2 {}
T {estimated wire load} 1140 1245 0 0 0.2 0.2 {}
T {estimated wire load} 1380 1245 0 0 0.2 0.2 {}
T {estimated wire load} 1620 1245 0 0 0.2 0.2 {}
T {estimated wire load} 1860 1245 0 0 0.2 0.2 {}
T {start-up kick} -40 1600 0 0 0.3 0.3 {}
T {While the supply ramps, C9 holds kick near vdd. M18 then drives 4 uA into vbn through M19,
and M20 and M21 pull vbp and vcp down, until vbn turns M17 on and kick falls to vss.
Once kick is low the branch draws no current. The sizes suit supply ramps of a few us.} -40 1660 0 0 0.2 0.2 {}
T {14x14, 400 fF holds kick up through a 5 us ramp} -60 1945 0 0 0.2 0.2 {}
T {2/8 unit as M8, ends the kick near the final vbn} 180 1945 0 0 0.2 0.2 {}
T {8 units as M5, 4 uA} 420 1945 0 0 0.2 0.2 {}
T {lvt 1/0.5, passes while kick is above vbn} 660 1945 0 0 0.2 0.2 {}
T {0.42/4, a few uA off vbp} 900 1945 0 0 0.2 0.2 {}
T {0.6/12, a weaker pull on the smaller vcp} 1140 1945 0 0 0.2 0.2 {}
T {estimated wire load} 1380 1945 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -600 -370 0 0 {name=p2 lab=vbl}
C {devices/opin.sym} -600 -340 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -600 -310 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=vcn}
C {devices/opin.sym} -600 -250 0 0 {name=p6 lab=vcp}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -190 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=4
W=3
nf=2
mult=1
ad=0.435
as=0.87
pd=3.58
ps=7.16
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2
L=4
W=3
nf=2
mult=1
ad=0.435
as=0.87
pd=3.58
ps=7.16
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=M3
L=4
W=3
nf=2
mult=1
ad=0.435
as=0.87
pd=3.58
ps=7.16
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 30 0 1 {name=l9 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M4
L=4
W=3
nf=2
mult=1
ad=0.435
as=0.87
pd=3.58
ps=7.16
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 30 0 1 {name=l13 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M5
L=4
W=3
nf=2
mult=1
ad=0.435
as=0.87
pd=3.58
ps=7.16
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 30 0 1 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6
L=15
W=3
nf=2
mult=1
ad=0.435
as=0.87
pd=3.58
ps=7.16
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l21 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 480 0 0 {name=M7
L=4
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 450 0 1 {name=l25 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 460 480 0 0 {name=l26 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 500 510 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 480 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 480 0 0 {name=M8
L=8
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 450 0 1 {name=l29 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 940 480 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 980 510 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 480 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=M9
L=2.8
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l33 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l34 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l35 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 720 0 0 {name=M10
L=1
W=12
nf=2
mult=1
ad=1.74
as=3.48
pd=12.58
ps=25.16
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l37 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l38 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M11
L=6
W=1.5
nf=1
mult=1
ad=0.435
as=0.435
pd=3.58
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l41 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M12
L=6
W=1.5
nf=1
mult=1
ad=0.435
as=0.435
pd=3.58
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l45 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 0 0 0 {name=M13
L=10
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l49 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l50 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=M14
L=8
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l53 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 480 0 0 {name=M15
L=8
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 450 0 1 {name=l57 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1940 510 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 480 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 480 0 0 {name=M16
L=20
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 450 0 1 {name=l61 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2140 480 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2180 510 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 480 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1200 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 1170 0 1 {name=l67 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 240 1230 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1200 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 1170 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 1230 0 1 {name=l70 sig_type=std_logic lab=vcp}
C {devices/capa.sym} 960 1200 0 0 {name=C4 m=1 value=10f}
C {devices/lab_pin.sym} 960 1170 0 1 {name=l71 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 960 1230 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1200 0 0 {name=C5 m=1 value=10f}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l73 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 1200 0 0 {name=C6 m=1 value=10f}
C {devices/lab_pin.sym} 1440 1170 0 1 {name=l75 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1440 1230 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1680 1200 0 0 {name=C7 m=1 value=10f}
C {devices/lab_pin.sym} 1680 1170 0 1 {name=l77 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1680 1230 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1920 1200 0 0 {name=C8 m=1 value=10f}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l79 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1900 0 0 {name=C9 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1870 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1930 0 1 {name=l82 sig_type=std_logic lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 240 1900 0 0 {name=M17
L=8
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 1870 0 1 {name=l83 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l84 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 260 1930 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 1900 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 1900 0 0 {name=M18
L=4
W=3
nf=2
mult=8
ad=0.435
as=0.87
pd=3.58
ps=7.16
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 1930 0 1 {name=l87 sig_type=std_logic lab=kick_feed}
C {devices/lab_pin.sym} 460 1900 0 0 {name=l88 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 500 1870 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1900 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1900 0 0 {name=M19
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1870 0 1 {name=l91 sig_type=std_logic lab=kick_feed}
C {devices/lab_pin.sym} 700 1900 0 0 {name=l92 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 740 1930 0 1 {name=l93 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 740 1900 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1900 0 0 {name=M20
L=4
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1870 0 1 {name=l95 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 940 1900 0 0 {name=l96 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 980 1930 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1900 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=M21
L=12
W=0.6
nf=1
mult=1
ad=0.174
as=0.174
pd=1.78
ps=1.78
nrd=0.4833 nrs=0.4833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1870 0 1 {name=l99 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l100 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1220 1930 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1900 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 1900 0 0 {name=C10 m=1 value=5f}
C {devices/lab_pin.sym} 1440 1870 0 1 {name=l103 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1440 1930 0 1 {name=l104 sig_type=std_logic lab=vss}
