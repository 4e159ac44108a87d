v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch: strobed StrongARM comparator with SR latch} -640 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -640 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -640 -560 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -640 -520 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -640 -480 0 0 {name=p4 lab=q}
C {devices/opin.sym} -640 -440 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -640 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -640 -360 0 0 {name=p7 lab=vss}
T {StrongARM latch} -240 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -560 0 0 {name=MR1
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
C {devices/lab_pin.sym} -180 -530 0 1 {name=l1 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -220 -560 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -180 -590 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -560 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum, resets within 2 ns} -160 -532 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=MR2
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
C {devices/lab_pin.sym} 220 -530 0 1 {name=l5 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum, resets within 2 ns} 240 -532 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -560 0 0 {name=MR3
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
C {devices/lab_pin.sym} 620 -530 0 1 {name=l9 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {minimum, resets within 2 ns} 640 -532 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -560 0 0 {name=MR4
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
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l13 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {minimum, resets within 2 ns} 1040 -532 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -340 0 0 {name=MP1
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -310 0 1 {name=l17 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 180 -340 0 0 {name=l18 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -340 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {W = 1, decides in 1.6 ns at ss_cold} 240 -312 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -340 0 0 {name=MP2
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l21 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l22 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {W = 1, decides in 1.6 ns at ss_cold} 640 -312 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=MN3
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l25 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l26 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l27 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W = 1, decides in 1.6 ns at ss_cold} 240 -112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=MN4
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l29 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l30 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l31 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l32 sig_type=std_logic lab=vss}
T {W = 1, decides in 1.6 ns at ss_cold} 640 -112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN1
L=0.5
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l33 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 180 60 0 0 {name=l34 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 90 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 60 0 1 {name=l36 sig_type=std_logic lab=vss}
T {2 um2 for 3.4 mV pair sigma} 240 88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN2
L=0.5
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l37 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 580 60 0 0 {name=l38 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 90 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 60 0 1 {name=l40 sig_type=std_logic lab=vss}
T {2 um2 for 3.4 mV pair sigma} 640 88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MN5
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 230 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 260 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 290 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 260 0 1 {name=l44 sig_type=std_logic lab=vss}
T {W = 2 for 1 ns decisions} 440 288 0 0 0.2 0.2 {}
T {SR latch} 1140 -420 0 0 0.3 0.3 {}
T {The inverter pairs keep the state of the SR latch off op and on. Driven directly, the NAND} 1140 -390 0 0 0.25 0.25 {}
T {input load depends on the last decision and gave about 4 mV of offset toward it.} 1140 -365 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1200 -300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l45 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l46 sig_type=std_logic lab=onb}
T {minimum load on the latch} 1160 -270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 -300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1360 -300 0 0 {name=l47 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1440 -300 0 1 {name=l48 sig_type=std_logic lab=setb}
T {minimum, drives one gate} 1360 -270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 -100 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l49 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1240 -100 0 1 {name=l50 sig_type=std_logic lab=opb}
T {minimum load on the latch} 1160 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 -100 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1360 -100 0 0 {name=l51 sig_type=std_logic lab=opb}
C {devices/lab_pin.sym} 1440 -100 0 1 {name=l52 sig_type=std_logic lab=resetb}
T {minimum, drives one gate} 1360 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1700 -300 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1640 -320 0 0 {name=l53 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 1640 -280 0 0 {name=l54 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1760 -300 0 1 {name=l55 sig_type=std_logic lab=q}
T {drives 15 fF of load} 1660 -270 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1700 -100 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1640 -120 0 0 {name=l56 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1640 -80 0 0 {name=l57 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1760 -100 0 1 {name=l58 sig_type=std_logic lab=qb}
T {drives 15 fF of load} 1660 -70 0 0 0.2 0.2 {}
