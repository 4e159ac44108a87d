v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csload.sch: column line current sink} 0 -260 0 0 0.4 0.4 {}
T {three 1/4 fingers against the 1/4 diode in bias, 3 uA} 60 60 0 0 0.25 0.25 {}
T {L = 4 um keeps the line current flat over the 0.5 V signal swing} 60 90 0 0 0.25 0.25 {}
C {devices/iopin.sym} -180 -180 0 0 {name=p1 lab=pix}
C {devices/ipin.sym} -180 -140 0 0 {name=p2 lab=vbl}
C {devices/iopin.sym} -180 -100 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=4
W=3
nf=3
mult=1
ad=0.58 as=0.58 pd=5.16 ps=5.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pix}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
