v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cds_amp.sch: offset-storing CDS amplifier} 0 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -480 0 0 {name=p1 lab=pix}
C {devices/ipin.sym} -600 -450 0 0 {name=p2 lab=vcm}
C {devices/ipin.sym} -600 -420 0 0 {name=p3 lab=az}
C {devices/ipin.sym} -600 -390 0 0 {name=p4 lab=azb}
C {devices/ipin.sym} -600 -360 0 0 {name=p5 lab=sin}
C {devices/ipin.sym} -600 -330 0 0 {name=p6 lab=sinb}
C {devices/opin.sym} -600 -300 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -600 -270 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=c1}
C {devices/ipin.sym} -600 -210 0 0 {name=p10 lab=c1b}
C {devices/ipin.sym} -600 -180 0 0 {name=p11 lab=c2}
C {devices/ipin.sym} -600 -150 0 0 {name=p12 lab=c2b}
C {devices/ipin.sym} -600 -120 0 0 {name=p13 lab=vbn}
C {devices/ipin.sym} -600 -90 0 0 {name=p14 lab=vbp}
C {devices/ipin.sym} -600 -60 0 0 {name=p15 lab=vcn}
C {devices/ipin.sym} -600 -30 0 0 {name=p16 lab=vcp}
C {devices/iopin.sym} -600 0 0 0 {name=p17 lab=vdd}
C {devices/iopin.sym} -600 30 0 0 {name=p18 lab=vss}
T {line side} -300 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -300 0 0 {name=M_sin_np
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l1 sig_type=std_logic lab=pix}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l2 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l3 sig_type=std_logic lab=sin}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {2 kOhm, 8 ns with Cin while the line settles} -240 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -180 0 0 {name=M_sin_pp
L=0.35
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -210 0 0 {name=l5 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -280 -150 0 0 {name=l6 sig_type=std_logic lab=pix}
C {devices/lab_pin.sym} -320 -180 0 0 {name=l7 sig_type=std_logic lab=sinb}
C {devices/lab_pin.sym} -280 -180 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {twice the n width, flat Ron over the line swing} -240 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -60 0 0 {name=M_sin_dnp
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -90 0 0 {name=l9 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l10 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -320 -60 0 0 {name=l11 sig_type=std_logic lab=sinb}
C {devices/lab_pin.sym} -280 -60 0 0 {name=l12 sig_type=std_logic lab=vss}
T {half-size dummy} -240 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 60 0 0 {name=M_sin_dpp
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -280 30 0 0 {name=l13 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -280 90 0 0 {name=l14 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} -320 60 0 0 {name=l15 sig_type=std_logic lab=sin}
C {devices/lab_pin.sym} -280 60 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {half-size dummy} -240 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=C_inp0 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l17 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l18 sig_type=std_logic lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -140 0 0 {name=C_fp0 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l19 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 200 -110 0 0 {name=l20 sig_type=std_logic lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -300 0 0 {name=C_inp1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l21 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 280 -270 0 0 {name=l22 sig_type=std_logic lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -140 0 0 {name=C_fp1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -170 0 0 {name=l23 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 280 -110 0 0 {name=l24 sig_type=std_logic lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -300 0 0 {name=C_inp2 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -330 0 0 {name=l25 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 360 -270 0 0 {name=l26 sig_type=std_logic lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -140 0 0 {name=C_fp2 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -170 0 0 {name=l27 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 360 -110 0 0 {name=l28 sig_type=std_logic lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -300 0 0 {name=C_inp3 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -330 0 0 {name=l29 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 440 -270 0 0 {name=l30 sig_type=std_logic lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -140 0 0 {name=C_fp3 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l31 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 440 -110 0 0 {name=l32 sig_type=std_logic lab=bp}
T {Cin, six 1 pF units, 6 pF against the OTA noise in az} 200 -380 0 0 0.25 0.25 {}
T {Cf, six units as Cin for unity gain} 200 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=M_az_np
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l34 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l35 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {2 kOhm for the Cin current in az} 760 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -180 0 0 {name=M_az_pp
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -210 0 0 {name=l37 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l38 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l39 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {equal width, its charge offsets the n side} 760 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -60 0 0 {name=M_az_dnp
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l41 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l42 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l43 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l44 sig_type=std_logic lab=vss}
T {half-size dummy} 760 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 60 0 0 {name=M_az_dpp
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 30 0 0 {name=l45 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 720 90 0 0 {name=l46 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 680 60 0 0 {name=l47 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 720 60 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {half-size dummy} 760 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=M_ref_np
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l49 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l50 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l51 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l52 sig_type=std_logic lab=vss}
T {charges Cf within az} 1260 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -180 0 0 {name=M_ref_pp
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -210 0 0 {name=l53 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l54 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l55 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {twice the n width} 1260 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -60 0 0 {name=M_fb_np
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l58 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l59 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l60 sig_type=std_logic lab=vss}
T {in the loop, 2 kOhm keeps its pole far out} 1260 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 60 0 0 {name=M_fb_pp
L=0.35
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l61 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l62 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l63 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {twice the n width} 1260 40 0 0 0.25 0.25 {}
C {devices/capa.sym} 1700 -300 0 0 {name=C_w_ap
m=1
value=110f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 -330 0 0 {name=l65 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1700 -270 0 0 {name=l66 sig_type=std_logic lab=vss}
T {estimated wire and bottom-plate load} 1720 -310 0 0 0.25 0.25 {}
C {devices/capa.sym} 1700 -140 0 0 {name=C_w_bp
m=1
value=110f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 -170 0 0 {name=l67 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1700 -110 0 0 {name=l68 sig_type=std_logic lab=vss}
T {estimated wire and bottom-plate load} 1720 -150 0 0 0.25 0.25 {}
C {devices/capa.sym} 1700 20 0 0 {name=C_w_sump
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 -10 0 0 {name=l69 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l70 sig_type=std_logic lab=vss}
T {estimated wire load} 1720 10 0 0 0.25 0.25 {}
T {reference side} -300 560 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 700 0 0 {name=M_sin_nn
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -280 670 0 0 {name=l71 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -280 730 0 0 {name=l72 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -320 700 0 0 {name=l73 sig_type=std_logic lab=sin}
C {devices/lab_pin.sym} -280 700 0 0 {name=l74 sig_type=std_logic lab=vss}
T {2 kOhm, 8 ns with Cin while the line settles} -240 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 820 0 0 {name=M_sin_pn
L=0.35
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -280 790 0 0 {name=l75 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -280 850 0 0 {name=l76 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -320 820 0 0 {name=l77 sig_type=std_logic lab=sinb}
C {devices/lab_pin.sym} -280 820 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {twice the n width, flat Ron over the line swing} -240 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 940 0 0 {name=M_sin_dnn
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -280 910 0 0 {name=l79 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -280 970 0 0 {name=l80 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -320 940 0 0 {name=l81 sig_type=std_logic lab=sinb}
C {devices/lab_pin.sym} -280 940 0 0 {name=l82 sig_type=std_logic lab=vss}
T {half-size dummy} -240 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 1060 0 0 {name=M_sin_dpn
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -280 1030 0 0 {name=l83 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -280 1090 0 0 {name=l84 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -320 1060 0 0 {name=l85 sig_type=std_logic lab=sin}
C {devices/lab_pin.sym} -280 1060 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {half-size dummy} -240 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=C_inn0 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 670 0 0 {name=l87 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 200 730 0 0 {name=l88 sig_type=std_logic lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 860 0 0 {name=C_fn0 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 830 0 0 {name=l89 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 200 890 0 0 {name=l90 sig_type=std_logic lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 700 0 0 {name=C_inn1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 670 0 0 {name=l91 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 280 730 0 0 {name=l92 sig_type=std_logic lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 860 0 0 {name=C_fn1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 830 0 0 {name=l93 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 280 890 0 0 {name=l94 sig_type=std_logic lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 700 0 0 {name=C_inn2 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 670 0 0 {name=l95 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 360 730 0 0 {name=l96 sig_type=std_logic lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 860 0 0 {name=C_fn2 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 830 0 0 {name=l97 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 360 890 0 0 {name=l98 sig_type=std_logic lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 700 0 0 {name=C_inn3 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 670 0 0 {name=l99 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 440 730 0 0 {name=l100 sig_type=std_logic lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 860 0 0 {name=C_fn3 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 830 0 0 {name=l101 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 440 890 0 0 {name=l102 sig_type=std_logic lab=bn}
T {Cin, six 1 pF units, 6 pF against the OTA noise in az} 200 620 0 0 0.25 0.25 {}
T {Cf, six units as Cin for unity gain} 200 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 700 0 0 {name=M_az_nn
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 670 0 0 {name=l103 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 720 730 0 0 {name=l104 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 680 700 0 0 {name=l105 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 720 700 0 0 {name=l106 sig_type=std_logic lab=vss}
T {2 kOhm for the Cin current in az} 760 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 820 0 0 {name=M_az_pn
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 790 0 0 {name=l107 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 720 850 0 0 {name=l108 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 680 820 0 0 {name=l109 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 720 820 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {equal width, its charge offsets the n side} 760 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 940 0 0 {name=M_az_dnn
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 910 0 0 {name=l111 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 720 970 0 0 {name=l112 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 680 940 0 0 {name=l113 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 720 940 0 0 {name=l114 sig_type=std_logic lab=vss}
T {half-size dummy} 760 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1060 0 0 {name=M_az_dpn
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l115 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 720 1090 0 0 {name=l116 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 680 1060 0 0 {name=l117 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 720 1060 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {half-size dummy} 760 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 700 0 0 {name=M_ref_nn
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l119 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l120 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l121 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l122 sig_type=std_logic lab=vss}
T {charges Cf within az} 1260 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 820 0 0 {name=M_ref_pn
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 790 0 0 {name=l123 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l124 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1180 820 0 0 {name=l125 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {twice the n width} 1260 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 940 0 0 {name=M_fb_nn
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 910 0 0 {name=l127 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l128 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1180 940 0 0 {name=l129 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 1220 940 0 0 {name=l130 sig_type=std_logic lab=vss}
T {in the loop, 2 kOhm keeps its pole far out} 1260 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1060 0 0 {name=M_fb_pn
L=0.35
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l131 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1220 1090 0 0 {name=l132 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 1060 0 0 {name=l133 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 1220 1060 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {twice the n width} 1260 1040 0 0 0.25 0.25 {}
C {devices/capa.sym} 1700 700 0 0 {name=C_w_an
m=1
value=110f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l135 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l136 sig_type=std_logic lab=vss}
T {estimated wire and bottom-plate load} 1720 690 0 0 0.25 0.25 {}
C {devices/capa.sym} 1700 860 0 0 {name=C_w_bn
m=1
value=110f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l137 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1700 890 0 0 {name=l138 sig_type=std_logic lab=vss}
T {estimated wire and bottom-plate load} 1720 850 0 0 0.25 0.25 {}
C {devices/capa.sym} 1700 1020 0 0 {name=C_w_sumn
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 990 0 0 {name=l139 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1700 1050 0 0 {name=l140 sig_type=std_logic lab=vss}
T {estimated wire load} 1720 1010 0 0 0.25 0.25 {}
C {ota.sym} 2300 200 0 0 {name=x_ota}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l141 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 2220 240 0 0 {name=l142 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l143 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l144 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l145 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2220 320 0 0 {name=l146 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2220 340 0 0 {name=l147 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 2220 360 0 0 {name=l148 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2220 380 0 0 {name=l149 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l150 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2220 420 0 0 {name=l151 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2220 440 0 0 {name=l152 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2220 460 0 0 {name=l153 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2220 480 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l155 sig_type=std_logic lab=vss}
T {line side on inn, so outp - outn = Vrst - Vsig} 2240 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -300 0 0 {name=C_inp4 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l157 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l158 sig_type=std_logic lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -140 0 0 {name=C_fp4 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l159 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 520 -110 0 0 {name=l160 sig_type=std_logic lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=C_inp5 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l161 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l162 sig_type=std_logic lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -140 0 0 {name=C_fp5 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l163 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 600 -110 0 0 {name=l164 sig_type=std_logic lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 700 0 0 {name=C_inn4 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 0 {name=l165 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 520 730 0 0 {name=l166 sig_type=std_logic lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 860 0 0 {name=C_fn4 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 830 0 0 {name=l167 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 520 890 0 0 {name=l168 sig_type=std_logic lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=C_inn5 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 670 0 0 {name=l169 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 600 730 0 0 {name=l170 sig_type=std_logic lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 860 0 0 {name=C_fn5 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 830 0 0 {name=l171 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 600 890 0 0 {name=l172 sig_type=std_logic lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -300 0 0 {name=C_ld0 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -330 0 0 {name=l173 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1900 -270 0 0 {name=l174 sig_type=std_logic lab=outn}
T {1 pF between the outputs in two opposed halves: 2 pF a side for the differential noise bandwidth,
none for the common-mode loop} 1940 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 700 0 0 {name=C_ld1 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l175 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1900 730 0 0 {name=l176 sig_type=std_logic lab=outp}
T {as C_ld0, plates swapped} 1940 680 0 0 0.25 0.25 {}
