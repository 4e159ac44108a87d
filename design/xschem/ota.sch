v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch: folded-cascode OTA with switched-capacitor CMFB} -600 -480 0 0 0.4 0.4 {}
T {core} -40 -120 0 0 0.3 0.3 {}
T {60 um2 lvt for 0.7 mV pair offset, L = 2 for fold-node ro} -60 245 0 0 0.2 0.2 {}
T {as M1} 340 245 0 0 0.2 0.2 {}
T {lvt 16/1, low vdsat for 1.05 V out at 2 uA} -60 45 0 0 0.2 0.2 {}
T {as M3} 340 45 0 0 0.2 0.2 {}
T {4/1, vdsat 0.1 V for 0.55 V out} 740 45 0 0 0.2 0.2 {}
T {as M5} 1140 45 0 0 0.2 0.2 {}
T {top sources, side n} -40 500 0 0 0.3 0.3 {}
T {14 units of 1.5/6, 7 uA, 1.4 times an input device: gm about half the input pair's} 700 505 0 0 0.2 0.2 {}
T {top sources, side p} -40 1050 0 0 0.3 0.3 {}
T {as side n} 700 1055 0 0 0.2 0.2 {}
T {tail} -40 1600 0 0 0.3 0.3 {}
T {20 units of 2/8, 10 uA, 5 uA per input device} 700 1605 0 0 0.2 0.2 {}
T {CMFB sinks, side n} -40 2850 0 0 0.3 0.3 {}
T {4 units of 1/4 on cmfb, 2 uA: small gate, so an output step leaves little error on the sense capacitors} 700 2855 0 0 0.2 0.2 {}
T {CMFB sinks, side p} -40 3200 0 0 0.3 0.3 {}
T {as side n} 700 3205 0 0 0.2 0.2 {}
T {switched-capacitor CMFB} 1860 -120 0 0 0.3 0.3 {}
T {c1 charges C3 and C4 to vcm - cmref, c2 puts them across C1 and C2,
so cmfb settles at cmref when the output common mode is at vcm.} 1860 -200 0 0 0.2 0.2 {}
T {9x9, 170 fF sense, about the CMFB gate load} 1840 45 0 0 0.2 0.2 {}
T {as C1} 2140 45 0 0 0.2 0.2 {}
T {9x9, 170 fF refresh, equal to the sense: half the error each cycle} 2440 45 0 0 0.2 0.2 {}
T {as C3} 2740 45 0 0 0.2 0.2 {}
T {minimum, low injection} 1840 345 0 0 0.2 0.2 {}
T {lvt, on at 0.8 V} 1980 345 0 0 0.2 0.2 {}
T {minimum, low injection} 2160 345 0 0 0.2 0.2 {}
T {lvt, on at 0.8 V} 2300 345 0 0 0.2 0.2 {}
T {minimum, low injection} 2480 345 0 0 0.2 0.2 {}
T {lvt, on at 0.8 V} 2620 345 0 0 0.2 0.2 {}
T {minimum, low injection} 2800 345 0 0 0.2 0.2 {}
T {lvt, on at 0.8 V} 2940 345 0 0 0.2 0.2 {}
T {minimum, low injection} 1840 595 0 0 0.2 0.2 {}
T {lvt, on at 0.8 V} 1980 595 0 0 0.2 0.2 {}
T {minimum, low injection} 2160 595 0 0 0.2 0.2 {}
T {lvt, on at 0.8 V} 2300 595 0 0 0.2 0.2 {}
T {minimum, low injection} 2480 595 0 0 0.2 0.2 {}
T {lvt, on at 0.8 V} 2620 595 0 0 0.2 0.2 {}
T {minimum, low injection} 2800 595 0 0 0.2 0.2 {}
T {lvt, on at 0.8 V} 2940 595 0 0 0.2 0.2 {}
T {CMFB reference} 1860 1120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 -340 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -600 -310 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=c1}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=c1b}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=c2}
C {devices/ipin.sym} -600 -160 0 0 {name=p9 lab=c2b}
C {devices/ipin.sym} -600 -130 0 0 {name=p10 lab=vbn}
C {devices/ipin.sym} -600 -100 0 0 {name=p11 lab=vbp}
C {devices/ipin.sym} -600 -70 0 0 {name=p12 lab=vcn}
C {devices/ipin.sym} -600 -40 0 0 {name=p13 lab=vcp}
C {devices/iopin.sym} -600 -10 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -600 20 0 0 {name=p15 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1
L=2
W=30
nf=4
mult=1
ad=4.35
as=6.525
pd=31.16
ps=46.74
nrd=0.0097 nrs=0.0097
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M2
L=2
W=30
nf=4
mult=1
ad=4.35
as=6.525
pd=31.16
ps=46.74
nrd=0.0097 nrs=0.0097
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l5 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 230 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3
L=1
W=16
nf=2
mult=1
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4
L=1
W=16
nf=2
mult=1
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l15 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5
L=1
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=sinkn}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M6
L=1
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l23 sig_type=std_logic lab=sinkp}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M7
L=6
W=1.5
nf=1
mult=14
ad=0.435
as=0.435
pd=3.58
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 570 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=M23
L=6
W=1.5
nf=1
mult=14
ad=0.435
as=0.435
pd=3.58
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l89 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=M39
L=8
W=2
nf=1
mult=20
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l153 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l154 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2950 0 0 {name=M61
L=4
W=1
nf=1
mult=4
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2920 0 1 {name=l241 sig_type=std_logic lab=sinkn}
C {devices/lab_pin.sym} -20 2950 0 0 {name=l242 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 20 2980 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2950 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=M66
L=4
W=1
nf=1
mult=4
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l261 sig_type=std_logic lab=sinkp}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l262 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l281 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l282 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=C2 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 1 {name=l283 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2200 30 0 1 {name=l284 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=C3 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -30 0 1 {name=l285 sig_type=std_logic lab=rpt}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l286 sig_type=std_logic lab=rpb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C4 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 0 1 {name=l287 sig_type=std_logic lab=rnt}
C {devices/lab_pin.sym} 2800 30 0 1 {name=l288 sig_type=std_logic lab=rnb}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=M71
L=0.15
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
C {devices/lab_pin.sym} 1920 270 0 1 {name=l289 sig_type=std_logic lab=rpt}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l290 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l291 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 300 0 0 {name=M72
L=0.35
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
C {devices/lab_pin.sym} 2060 330 0 1 {name=l293 sig_type=std_logic lab=rpt}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l294 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 2060 270 0 1 {name=l295 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2220 300 0 0 {name=M73
L=0.15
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
C {devices/lab_pin.sym} 2240 270 0 1 {name=l297 sig_type=std_logic lab=rpb}
C {devices/lab_pin.sym} 2200 300 0 0 {name=l298 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2240 330 0 1 {name=l299 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 2240 300 0 1 {name=l300 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 300 0 0 {name=M74
L=0.35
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
C {devices/lab_pin.sym} 2380 330 0 1 {name=l301 sig_type=std_logic lab=rpb}
C {devices/lab_pin.sym} 2340 300 0 0 {name=l302 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 2380 270 0 1 {name=l303 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 2380 300 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 300 0 0 {name=M75
L=0.15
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
C {devices/lab_pin.sym} 2560 270 0 1 {name=l305 sig_type=std_logic lab=rnt}
C {devices/lab_pin.sym} 2520 300 0 0 {name=l306 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2560 330 0 1 {name=l307 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2560 300 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 300 0 0 {name=M76
L=0.35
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
C {devices/lab_pin.sym} 2700 330 0 1 {name=l309 sig_type=std_logic lab=rnt}
C {devices/lab_pin.sym} 2660 300 0 0 {name=l310 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 2700 270 0 1 {name=l311 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2700 300 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2860 300 0 0 {name=M77
L=0.15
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
C {devices/lab_pin.sym} 2880 270 0 1 {name=l313 sig_type=std_logic lab=rnb}
C {devices/lab_pin.sym} 2840 300 0 0 {name=l314 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2880 330 0 1 {name=l315 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 2880 300 0 1 {name=l316 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 300 0 0 {name=M78
L=0.35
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
C {devices/lab_pin.sym} 3020 330 0 1 {name=l317 sig_type=std_logic lab=rnb}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l318 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 3020 270 0 1 {name=l319 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 3020 300 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 550 0 0 {name=M79
L=0.15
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
C {devices/lab_pin.sym} 1920 520 0 1 {name=l321 sig_type=std_logic lab=rpt}
C {devices/lab_pin.sym} 1880 550 0 0 {name=l322 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1920 580 0 1 {name=l323 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l324 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 550 0 0 {name=M80
L=0.35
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
C {devices/lab_pin.sym} 2060 580 0 1 {name=l325 sig_type=std_logic lab=rpt}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l326 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 2060 520 0 1 {name=l327 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2060 550 0 1 {name=l328 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2220 550 0 0 {name=M81
L=0.15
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
C {devices/lab_pin.sym} 2240 520 0 1 {name=l329 sig_type=std_logic lab=rpb}
C {devices/lab_pin.sym} 2200 550 0 0 {name=l330 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2240 580 0 1 {name=l331 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2240 550 0 1 {name=l332 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 550 0 0 {name=M82
L=0.35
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
C {devices/lab_pin.sym} 2380 580 0 1 {name=l333 sig_type=std_logic lab=rpb}
C {devices/lab_pin.sym} 2340 550 0 0 {name=l334 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 2380 520 0 1 {name=l335 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2380 550 0 1 {name=l336 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 550 0 0 {name=M83
L=0.15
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
C {devices/lab_pin.sym} 2560 520 0 1 {name=l337 sig_type=std_logic lab=rnt}
C {devices/lab_pin.sym} 2520 550 0 0 {name=l338 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2560 580 0 1 {name=l339 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2560 550 0 1 {name=l340 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 550 0 0 {name=M84
L=0.35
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
C {devices/lab_pin.sym} 2700 580 0 1 {name=l341 sig_type=std_logic lab=rnt}
C {devices/lab_pin.sym} 2660 550 0 0 {name=l342 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 2700 520 0 1 {name=l343 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2700 550 0 1 {name=l344 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2860 550 0 0 {name=M85
L=0.15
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
C {devices/lab_pin.sym} 2880 520 0 1 {name=l345 sig_type=std_logic lab=rnb}
C {devices/lab_pin.sym} 2840 550 0 0 {name=l346 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2880 580 0 1 {name=l347 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2880 550 0 1 {name=l348 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 550 0 0 {name=M86
L=0.35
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
C {devices/lab_pin.sym} 3020 580 0 1 {name=l349 sig_type=std_logic lab=rnb}
C {devices/lab_pin.sym} 2980 550 0 0 {name=l350 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 3020 520 0 1 {name=l351 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 3020 550 0 1 {name=l352 sig_type=std_logic lab=vdd}
T {A copy of one output branch at half its current, with two CMFB units as its diode.
cmref is the gate voltage at which the CMFB sinks balance the other currents
at the nominal output common mode, over process, supply and temperature.} 1860 1180 0 0 0.2 0.2 {}
T {2 units as M7, 1 uA} 1840 1345 0 0 0.2 0.2 {}
T {lvt 7/1 at the current density of M3} 2140 1345 0 0 0.2 0.2 {}
T {0.9/1 at the current density of M5} 2440 1345 0 0 0.2 0.2 {}
T {two units as M61, 0.5 uA each} 2140 1645 0 0 0.2 0.2 {}
T {7x7, holds cmref through the refresh} 2440 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1300 0 0 {name=M87
L=6
W=1.5
nf=1
mult=2
ad=0.435
as=0.435
pd=3.58
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 1330 0 1 {name=l363 sig_type=std_logic lab=cmref_fold}
C {devices/lab_pin.sym} 1880 1300 0 0 {name=l364 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1920 1270 0 1 {name=l365 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 1300 0 1 {name=l366 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1300 0 0 {name=M88
L=1
W=7
nf=1
mult=1
ad=2.03
as=2.03
pd=14.58
ps=14.58
nrd=0.0414 nrs=0.0414
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 1330 0 1 {name=l367 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l368 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2220 1270 0 1 {name=l369 sig_type=std_logic lab=cmref_fold}
C {devices/lab_pin.sym} 2220 1300 0 1 {name=l370 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1300 0 0 {name=M89
L=1
W=0.9
nf=1
mult=1
ad=0.261
as=0.261
pd=2.38
ps=2.38
nrd=0.3222 nrs=0.3222
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 1270 0 1 {name=l371 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 2480 1300 0 0 {name=l372 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2520 1330 0 1 {name=l373 sig_type=std_logic lab=cmref_sink}
C {devices/lab_pin.sym} 2520 1300 0 1 {name=l374 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1600 0 0 {name=M91
L=4
W=1
nf=1
mult=2
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 1570 0 1 {name=l379 sig_type=std_logic lab=cmref_sink}
C {devices/lab_pin.sym} 2180 1600 0 0 {name=l380 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 2220 1630 0 1 {name=l381 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 1600 0 1 {name=l382 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1600 0 0 {name=C10 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1570 0 1 {name=l383 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 2500 1630 0 1 {name=l384 sig_type=std_logic lab=vss}
