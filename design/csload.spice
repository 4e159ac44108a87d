* Generated from design/xschem/csload.sch by xschem (make netlists). Edit the schematic, not this file.
.subckt csload pix vbl vss
*.PININFO pix:B vbl:I vss:B
XM1 pix vblf vss vss sky130_fd_pr__nfet_01v8 L=4 W=6 nf=6 ad=1.16 as=1.16 pd=10.32 ps=10.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XR1 vblf vbl vss sky130_fd_pr__res_high_po_0p35 L=285 mult=1 m=1
XC1 vblf vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
.ends
