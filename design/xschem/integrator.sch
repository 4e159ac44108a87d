v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p_vinp lab=vinp}
C {devices/ipin.sym} -400 -570 0 0 {name=p_vinn lab=vinn}
C {devices/ipin.sym} -400 -540 0 0 {name=p_dacap lab=dacap}
C {devices/ipin.sym} -400 -510 0 0 {name=p_dacan lab=dacan}
C {devices/ipin.sym} -400 -480 0 0 {name=p_dacbp lab=dacbp}
C {devices/ipin.sym} -400 -450 0 0 {name=p_dacbn lab=dacbn}
C {devices/opin.sym} -400 -420 0 0 {name=p_outp lab=outp}
C {devices/opin.sym} -400 -390 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -400 -360 0 0 {name=p_p1 lab=p1}
C {devices/ipin.sym} -400 -330 0 0 {name=p_p1b lab=p1b}
C {devices/ipin.sym} -400 -300 0 0 {name=p_p1d lab=p1d}
C {devices/ipin.sym} -400 -270 0 0 {name=p_p1db lab=p1db}
C {devices/ipin.sym} -400 -240 0 0 {name=p_p2 lab=p2}
C {devices/ipin.sym} -400 -210 0 0 {name=p_p2b lab=p2b}
C {devices/ipin.sym} -400 -180 0 0 {name=p_p2d lab=p2d}
C {devices/ipin.sym} -400 -150 0 0 {name=p_p2db lab=p2db}
C {devices/ipin.sym} -400 -120 0 0 {name=p_rst lab=rst}
C {devices/ipin.sym} -400 -90 0 0 {name=p_rstb lab=rstb}
C {devices/ipin.sym} -400 -60 0 0 {name=p_vcm lab=vcm}
C {devices/ipin.sym} -400 -30 0 0 {name=p_c1 lab=c1}
C {devices/ipin.sym} -400 0 0 0 {name=p_c1b lab=c1b}
C {devices/ipin.sym} -400 30 0 0 {name=p_c2 lab=c2}
C {devices/ipin.sym} -400 60 0 0 {name=p_c2b lab=c2b}
C {devices/ipin.sym} -400 90 0 0 {name=p_vbn lab=vbn}
C {devices/ipin.sym} -400 120 0 0 {name=p_vbp lab=vbp}
C {devices/ipin.sym} -400 150 0 0 {name=p_vcn lab=vcn}
C {devices/ipin.sym} -400 180 0 0 {name=p_vcp lab=vcp}
C {devices/iopin.sym} -400 210 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p_vss lab=vss}
T {integrator.sch: fully differential SC integrator} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 0 0 {name=Minapn
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l2 sig_type=std_logic lab=la_p}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l3 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -600 0 0 {name=Minapp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -570 0 0 {name=l5 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 340 -630 0 0 {name=l6 sig_type=std_logic lab=la_p}
C {devices/lab_pin.sym} 300 -600 0 0 {name=l7 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 340 -600 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {left plate to input, opens late (p1d)} 180 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -600 0 0 {name=Mdacapn
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l9 sig_type=std_logic lab=dacap}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l10 sig_type=std_logic lab=la_p}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l11 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -600 0 0 {name=Mdacapp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -570 0 0 {name=l13 sig_type=std_logic lab=dacap}
C {devices/lab_pin.sym} 640 -630 0 0 {name=l14 sig_type=std_logic lab=la_p}
C {devices/lab_pin.sym} 600 -600 0 0 {name=l15 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 640 -600 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {left plate to feedback level (p2d)} 480 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -600 0 0 {name=Mcmapn
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l17 sig_type=std_logic lab=ra_p}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l18 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l19 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -600 0 0 {name=Mcmapp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -570 0 0 {name=l21 sig_type=std_logic lab=ra_p}
C {devices/lab_pin.sym} 940 -630 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 900 -600 0 0 {name=l23 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 940 -600 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {right plate to VCM, opens first (p1)} 780 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -600 0 0 {name=Msumapn
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l25 sig_type=std_logic lab=ra_p}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l26 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l27 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -600 0 0 {name=Msumapp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -570 0 0 {name=l29 sig_type=std_logic lab=ra_p}
C {devices/lab_pin.sym} 1240 -630 0 0 {name=l30 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 1200 -600 0 0 {name=l31 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1240 -600 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {right plate to summing node (p2)} 1080 -555 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -600 0 0 {name=Csap model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 -630 0 0 {name=l33 sig_type=std_logic lab=ra_p}
C {devices/lab_pin.sym} 1450 -570 0 0 {name=l34 sig_type=std_logic lab=la_p}
T {Cs unit 0.25 pF, top plate on the summing side} 1470 -560 0 0 0.25 0.25 {}
T {lvt 1/0.35 and 2/0.35 TG: below 10.3 kOhm over 0.4 to 1.2 V at ss_cold and 1.62 V, 2.6 ns with 0.25 pF} 180 -525 0 0 0.25 0.25 {}
T {lvt 1/0.35 and 2/0.35 TG at VCM: 8.9 kOhm at ss_cold, where a regular-Vt TG is off (0.5 MOhm)} 780 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -340 0 0 {name=Minbpn
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l35 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 220 -310 0 0 {name=l36 sig_type=std_logic lab=lb_p}
C {devices/lab_pin.sym} 180 -340 0 0 {name=l37 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 220 -340 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -340 0 0 {name=Minbpp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -310 0 0 {name=l39 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 340 -370 0 0 {name=l40 sig_type=std_logic lab=lb_p}
C {devices/lab_pin.sym} 300 -340 0 0 {name=l41 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 340 -340 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -340 0 0 {name=Mdacbpn
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l43 sig_type=std_logic lab=dacbp}
C {devices/lab_pin.sym} 520 -310 0 0 {name=l44 sig_type=std_logic lab=lb_p}
C {devices/lab_pin.sym} 480 -340 0 0 {name=l45 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 520 -340 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -340 0 0 {name=Mdacbpp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -310 0 0 {name=l47 sig_type=std_logic lab=dacbp}
C {devices/lab_pin.sym} 640 -370 0 0 {name=l48 sig_type=std_logic lab=lb_p}
C {devices/lab_pin.sym} 600 -340 0 0 {name=l49 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 640 -340 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -340 0 0 {name=Mcmbpn
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l51 sig_type=std_logic lab=rb_p}
C {devices/lab_pin.sym} 820 -310 0 0 {name=l52 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l53 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 820 -340 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -340 0 0 {name=Mcmbpp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -310 0 0 {name=l55 sig_type=std_logic lab=rb_p}
C {devices/lab_pin.sym} 940 -370 0 0 {name=l56 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 900 -340 0 0 {name=l57 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 940 -340 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -340 0 0 {name=Msumbpn
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l59 sig_type=std_logic lab=rb_p}
C {devices/lab_pin.sym} 1120 -310 0 0 {name=l60 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 1080 -340 0 0 {name=l61 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -340 0 0 {name=Msumbpp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -310 0 0 {name=l63 sig_type=std_logic lab=rb_p}
C {devices/lab_pin.sym} 1240 -370 0 0 {name=l64 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 1200 -340 0 0 {name=l65 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1240 -340 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -340 0 0 {name=Csbp model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 -370 0 0 {name=l67 sig_type=std_logic lab=rb_p}
C {devices/lab_pin.sym} 1450 -310 0 0 {name=l68 sig_type=std_logic lab=lb_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -80 0 0 {name=Minann
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l69 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l70 sig_type=std_logic lab=la_n}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l71 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -80 0 0 {name=Minanp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l73 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 340 -110 0 0 {name=l74 sig_type=std_logic lab=la_n}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l75 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 340 -80 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -80 0 0 {name=Mdacann
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -110 0 0 {name=l77 sig_type=std_logic lab=dacan}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l78 sig_type=std_logic lab=la_n}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l79 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -80 0 0 {name=Mdacanp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -50 0 0 {name=l81 sig_type=std_logic lab=dacan}
C {devices/lab_pin.sym} 640 -110 0 0 {name=l82 sig_type=std_logic lab=la_n}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l83 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 640 -80 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -80 0 0 {name=Mcmann
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l85 sig_type=std_logic lab=ra_n}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l86 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l87 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -80 0 0 {name=Mcmanp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -50 0 0 {name=l89 sig_type=std_logic lab=ra_n}
C {devices/lab_pin.sym} 940 -110 0 0 {name=l90 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l91 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 940 -80 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -80 0 0 {name=Msumann
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -110 0 0 {name=l93 sig_type=std_logic lab=ra_n}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l94 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l95 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -80 0 0 {name=Msumanp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -50 0 0 {name=l97 sig_type=std_logic lab=ra_n}
C {devices/lab_pin.sym} 1240 -110 0 0 {name=l98 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=l99 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1240 -80 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -80 0 0 {name=Csan model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 -110 0 0 {name=l101 sig_type=std_logic lab=ra_n}
C {devices/lab_pin.sym} 1450 -50 0 0 {name=l102 sig_type=std_logic lab=la_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 180 0 0 {name=Minbnn
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 150 0 0 {name=l103 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 220 210 0 0 {name=l104 sig_type=std_logic lab=lb_n}
C {devices/lab_pin.sym} 180 180 0 0 {name=l105 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 220 180 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 180 0 0 {name=Minbnp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 340 210 0 0 {name=l107 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 340 150 0 0 {name=l108 sig_type=std_logic lab=lb_n}
C {devices/lab_pin.sym} 300 180 0 0 {name=l109 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 340 180 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 180 0 0 {name=Mdacbnn
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 150 0 0 {name=l111 sig_type=std_logic lab=dacbn}
C {devices/lab_pin.sym} 520 210 0 0 {name=l112 sig_type=std_logic lab=lb_n}
C {devices/lab_pin.sym} 480 180 0 0 {name=l113 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 520 180 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 180 0 0 {name=Mdacbnp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 210 0 0 {name=l115 sig_type=std_logic lab=dacbn}
C {devices/lab_pin.sym} 640 150 0 0 {name=l116 sig_type=std_logic lab=lb_n}
C {devices/lab_pin.sym} 600 180 0 0 {name=l117 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 640 180 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 180 0 0 {name=Mcmbnn
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 150 0 0 {name=l119 sig_type=std_logic lab=rb_n}
C {devices/lab_pin.sym} 820 210 0 0 {name=l120 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 780 180 0 0 {name=l121 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 820 180 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 180 0 0 {name=Mcmbnp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 940 210 0 0 {name=l123 sig_type=std_logic lab=rb_n}
C {devices/lab_pin.sym} 940 150 0 0 {name=l124 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 900 180 0 0 {name=l125 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 940 180 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 180 0 0 {name=Msumbnn
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l127 sig_type=std_logic lab=rb_n}
C {devices/lab_pin.sym} 1120 210 0 0 {name=l128 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l129 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 180 0 0 {name=Msumbnp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 210 0 0 {name=l131 sig_type=std_logic lab=rb_n}
C {devices/lab_pin.sym} 1240 150 0 0 {name=l132 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l133 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1240 180 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 180 0 0 {name=Csbn model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 150 0 0 {name=l135 sig_type=std_logic lab=rb_n}
C {devices/lab_pin.sym} 1450 210 0 0 {name=l136 sig_type=std_logic lab=lb_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 500 0 0 {name=Ci0p model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l137 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l138 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 500 0 0 {name=Ci1p model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 470 0 0 {name=l139 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 1850 530 0 0 {name=l140 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 500 0 0 {name=Ci2p model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l141 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l142 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 500 0 0 {name=Ci3p model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2150 470 0 0 {name=l143 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 2150 530 0 0 {name=l144 sig_type=std_logic lab=outp}
T {Cint four 0.25 pF units, Cs/Cint = 1/2} 1700 570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 500 0 0 {name=Mrstpn
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l145 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l146 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l147 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 500 0 0 {name=Mrstpp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 530 0 0 {name=l149 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 2540 470 0 0 {name=l150 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2500 500 0 0 {name=l151 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2540 500 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {reset shorts Cint, lvt 1/0.35 and 2/0.35 TG, on at VCM at ss_cold} 2380 545 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 750 0 0 {name=Ci0n model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 720 0 0 {name=l153 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 1700 780 0 0 {name=l154 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 750 0 0 {name=Ci1n model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 720 0 0 {name=l155 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 1850 780 0 0 {name=l156 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 750 0 0 {name=Ci2n model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 720 0 0 {name=l157 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 2000 780 0 0 {name=l158 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 750 0 0 {name=Ci3n model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2150 720 0 0 {name=l159 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 2150 780 0 0 {name=l160 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 750 0 0 {name=Mrstnn
L=0.35
W=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l161 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l162 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l163 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 750 0 0 {name=Mrstnp
L=0.35
W=2
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 780 0 0 {name=l165 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 2540 720 0 0 {name=l166 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2500 750 0 0 {name=l167 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2540 750 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {ota.sym} 2900 0 0 0 {name=x1}
C {devices/lab_pin.sym} 2820 20 0 0 {name=l169 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 2820 40 0 0 {name=l170 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 2820 60 0 0 {name=l171 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2820 80 0 0 {name=l172 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2820 100 0 0 {name=l173 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2820 120 0 0 {name=l174 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2820 140 0 0 {name=l175 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 2820 160 0 0 {name=l176 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2820 180 0 0 {name=l177 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l178 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2820 220 0 0 {name=l179 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2820 240 0 0 {name=l180 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2820 260 0 0 {name=l181 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2820 280 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l183 sig_type=std_logic lab=vss}
T {outp rises with vinp: Cs from vinp feeds inn} 2840 -60 0 0 0.25 0.25 {}
