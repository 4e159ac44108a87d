v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fbdac.sch: two-level feedback switches for both Cs units} -700 -800 0 0 0.4 0.4 {}
C {devices/ipin.sym} -700 -720 0 0 {name=p1 lab=q}
C {devices/ipin.sym} -700 -680 0 0 {name=p2 lab=qb}
C {devices/ipin.sym} -700 -640 0 0 {name=p3 lab=half}
C {devices/ipin.sym} -700 -600 0 0 {name=p4 lab=vrefp}
C {devices/ipin.sym} -700 -560 0 0 {name=p5 lab=vrefn}
C {devices/ipin.sym} -700 -520 0 0 {name=p6 lab=vcm}
C {devices/opin.sym} -700 -480 0 0 {name=p7 lab=dacap}
C {devices/opin.sym} -700 -440 0 0 {name=p8 lab=dacan}
C {devices/opin.sym} -700 -400 0 0 {name=p9 lab=dacbp}
C {devices/opin.sym} -700 -360 0 0 {name=p10 lab=dacbn}
C {devices/iopin.sym} -700 -320 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -700 -280 0 0 {name=p12 lab=vss}
T {select logic} -300 -760 0 0 0.3 0.3 {}
T {Unit A takes the references when q or half is high, unit B when q is high and half low.} -300 -730 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} -200 -640 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 -660 0 0 {name=l1 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -260 -620 0 0 {name=l2 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} -140 -640 0 1 {name=l3 sig_type=std_logic lab=sela_n}
T {minimum, 20 fF of gates} -240 -610 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 60 -640 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 20 -640 0 0 {name=l4 sig_type=std_logic lab=sela_n}
C {devices/lab_pin.sym} 100 -640 0 1 {name=l5 sig_type=std_logic lab=sela}
T {minimum, 20 fF of gates} 20 -610 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} -200 -480 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 -500 0 0 {name=l6 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -260 -460 0 0 {name=l7 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} -140 -480 0 1 {name=l8 sig_type=std_logic lab=selb}
T {minimum, 20 fF of gates} -240 -450 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 60 -480 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 20 -480 0 0 {name=l9 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 100 -480 0 1 {name=l10 sig_type=std_logic lab=selb_n}
T {minimum, 20 fF of gates} 20 -450 0 0 0.2 0.2 {}
T {switches} -300 -370 0 0 0.3 0.3 {}
T {lvt devices keep every transmission gate under 11 kOhm from 0.55 to 1.05 V on a 1.62 V supply, where a standard pair reaches 190 kOhm near 0.95 V.} -300 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -200 0 0 {name=MN1
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l11 sig_type=std_logic lab=dacap}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l12 sig_type=std_logic lab=sela}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l13 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
T {lvt W = 1, 11 kOhm worst with its pfet} -160 -172 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -60 0 0 {name=MP1
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l15 sig_type=std_logic lab=dacap}
C {devices/lab_pin.sym} -220 -60 0 0 {name=l16 sig_type=std_logic lab=sela_n}
C {devices/lab_pin.sym} -180 -90 0 1 {name=l17 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} -180 -60 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {lvt W = 2, twice the nfet} -160 -32 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -200 0 0 {name=MN2
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -230 0 1 {name=l19 sig_type=std_logic lab=dacap}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l20 sig_type=std_logic lab=sela_n}
C {devices/lab_pin.sym} 240 -170 0 1 {name=l21 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {lvt W = 1, 11 kOhm worst with its pfet} 260 -172 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -60 0 0 {name=MP2
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l23 sig_type=std_logic lab=dacap}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l24 sig_type=std_logic lab=sela}
C {devices/lab_pin.sym} 240 -90 0 1 {name=l25 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {lvt W = 2, twice the nfet} 260 -32 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -200 0 0 {name=MN3
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l27 sig_type=std_logic lab=dacan}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l28 sig_type=std_logic lab=sela}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l29 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {lvt W = 1, 11 kOhm worst with its pfet} 680 -172 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -60 0 0 {name=MP3
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l31 sig_type=std_logic lab=dacan}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l32 sig_type=std_logic lab=sela_n}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l33 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {lvt W = 2, twice the nfet} 680 -32 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -200 0 0 {name=MN4
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -230 0 1 {name=l35 sig_type=std_logic lab=dacan}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l36 sig_type=std_logic lab=sela_n}
C {devices/lab_pin.sym} 1080 -170 0 1 {name=l37 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l38 sig_type=std_logic lab=vss}
T {lvt W = 1, 11 kOhm worst with its pfet} 1100 -172 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -60 0 0 {name=MP4
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l39 sig_type=std_logic lab=dacan}
C {devices/lab_pin.sym} 1040 -60 0 0 {name=l40 sig_type=std_logic lab=sela}
C {devices/lab_pin.sym} 1080 -90 0 1 {name=l41 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1080 -60 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {lvt W = 2, twice the nfet} 1100 -32 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 120 0 0 {name=MN5
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 90 0 1 {name=l43 sig_type=std_logic lab=dacbp}
C {devices/lab_pin.sym} -220 120 0 0 {name=l44 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} -180 150 0 1 {name=l45 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} -180 120 0 1 {name=l46 sig_type=std_logic lab=vss}
T {lvt W = 1, 11 kOhm worst with its pfet} -160 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 260 0 0 {name=MP5
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 290 0 1 {name=l47 sig_type=std_logic lab=dacbp}
C {devices/lab_pin.sym} -220 260 0 0 {name=l48 sig_type=std_logic lab=selb_n}
C {devices/lab_pin.sym} -180 230 0 1 {name=l49 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} -180 260 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {lvt W = 2, twice the nfet} -160 288 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 120 0 0 {name=MN6
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 90 0 1 {name=l51 sig_type=std_logic lab=dacbp}
C {devices/lab_pin.sym} 200 120 0 0 {name=l52 sig_type=std_logic lab=selb_n}
C {devices/lab_pin.sym} 240 150 0 1 {name=l53 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 240 120 0 1 {name=l54 sig_type=std_logic lab=vss}
T {lvt W = 1, 11 kOhm worst with its pfet} 260 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 260 0 0 {name=MP6
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 290 0 1 {name=l55 sig_type=std_logic lab=dacbp}
C {devices/lab_pin.sym} 200 260 0 0 {name=l56 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 240 230 0 1 {name=l57 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 240 260 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {lvt W = 2, twice the nfet} 260 288 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 120 0 0 {name=MN7
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 90 0 1 {name=l59 sig_type=std_logic lab=dacbn}
C {devices/lab_pin.sym} 620 120 0 0 {name=l60 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 660 150 0 1 {name=l61 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 660 120 0 1 {name=l62 sig_type=std_logic lab=vss}
T {lvt W = 1, 11 kOhm worst with its pfet} 680 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 260 0 0 {name=MP7
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 290 0 1 {name=l63 sig_type=std_logic lab=dacbn}
C {devices/lab_pin.sym} 620 260 0 0 {name=l64 sig_type=std_logic lab=selb_n}
C {devices/lab_pin.sym} 660 230 0 1 {name=l65 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 660 260 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {lvt W = 2, twice the nfet} 680 288 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 120 0 0 {name=MN8
L=0.35
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 90 0 1 {name=l67 sig_type=std_logic lab=dacbn}
C {devices/lab_pin.sym} 1040 120 0 0 {name=l68 sig_type=std_logic lab=selb_n}
C {devices/lab_pin.sym} 1080 150 0 1 {name=l69 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1080 120 0 1 {name=l70 sig_type=std_logic lab=vss}
T {lvt W = 1, 11 kOhm worst with its pfet} 1100 148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 260 0 0 {name=MP8
L=0.35
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 290 0 1 {name=l71 sig_type=std_logic lab=dacbn}
C {devices/lab_pin.sym} 1040 260 0 0 {name=l72 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l73 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1080 260 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {lvt W = 2, twice the nfet} 1100 288 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 500 0 0 {name=C1
m=1
value=2f}
C {devices/lab_pin.sym} -200 470 0 1 {name=l75 sig_type=std_logic lab=sela}
C {devices/lab_pin.sym} -200 530 0 1 {name=l76 sig_type=std_logic lab=vss}
T {estimated wire load} -170 490 0 0 0.25 0.25 {}
C {devices/capa.sym} 100 500 0 0 {name=C2
m=1
value=2f}
C {devices/lab_pin.sym} 100 470 0 1 {name=l77 sig_type=std_logic lab=sela_n}
C {devices/lab_pin.sym} 100 530 0 1 {name=l78 sig_type=std_logic lab=vss}
T {estimated wire load} 130 490 0 0 0.25 0.25 {}
C {devices/capa.sym} 400 500 0 0 {name=C3
m=1
value=2f}
C {devices/lab_pin.sym} 400 470 0 1 {name=l79 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 400 530 0 1 {name=l80 sig_type=std_logic lab=vss}
T {estimated wire load} 430 490 0 0 0.25 0.25 {}
C {devices/capa.sym} 700 500 0 0 {name=C4
m=1
value=2f}
C {devices/lab_pin.sym} 700 470 0 1 {name=l81 sig_type=std_logic lab=selb_n}
C {devices/lab_pin.sym} 700 530 0 1 {name=l82 sig_type=std_logic lab=vss}
T {estimated wire load} 730 490 0 0 0.25 0.25 {}
