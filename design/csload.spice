* Generated from design/xschem/csload.sch by xschem (make netlists). Edit the schematic, not this file.
.subckt csload pix vbl vss
*.PININFO pix:B vbl:I vss:B
XM1 pix vbl vss vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends
