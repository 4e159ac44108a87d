v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csload.sch: column line current sink} 0 -260 0 0 0.4 0.4 {}
T {six 1/4 fingers against the 1/4 diode in bias, 6 uA: the line slews at 0.75 V/us into 2 pF and Cin} 60 60 0 0 0.25 0.25 {}
T {L = 4 um keeps the line current flat over the 0.5 V signal swing} 60 90 0 0 0.25 0.25 {}
T {vbl filter} -400 -120 0 0 0.3 0.3 {}
T {high_po 0.35/285, about 265 kOhm} -560 45 0 0 0.2 0.2 {}
T {2 pF MIM: corner near 300 kHz, well below the line's 3 MHz} -300 45 0 0 0.2 0.2 {}
C {devices/iopin.sym} -180 -180 0 0 {name=p1 lab=pix}
C {devices/ipin.sym} -180 -140 0 0 {name=p2 lab=vbl}
C {devices/iopin.sym} -180 -100 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=4
W=6
nf=6
mult=1
ad=1.16 as=1.16 pd=10.32 ps=10.32
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pix}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vblf}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 0 0 0 {name=R1
L=285
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l5 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} -400 30 0 0 {name=l6 sig_type=std_logic lab=vblf}
C {devices/lab_pin.sym} -420 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l8 sig_type=std_logic lab=vblf}
C {devices/lab_pin.sym} -200 30 0 0 {name=l9 sig_type=std_logic lab=vss}
