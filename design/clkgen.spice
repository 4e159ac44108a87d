* Generated from design/xschem/clkgen.sch by xschem (make netlists). Edit the schematic, not this file.
.subckt clkgen clk en c1 c1b c2 c2b p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
*.PININFO clk:I en:I c1:O c1b:O c2:O c2b:O p1:O p1b:O p1d:O p1db:O p2:O p2b:O p2d:O p2db:O vdd:B vss:B
x1 clk vss vss vdd vdd ckb sky130_fd_sc_hd__inv_1
x2 ckb vss vss vdd vdd ck sky130_fd_sc_hd__inv_1
XMP1 dly1p ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP2 dly1 vss dly1p vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMN2 dly1 vdd dly1n vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMN1 dly1n ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP3 dly2p dly1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP4 dly2 vss dly2p vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMN4 dly2 vdd dly2n vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMN3 dly2n dly1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP5 dly3p ckd1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP6 dly3 vss dly3p vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMN6 dly3 vdd dly3n vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMN5 dly3n ckd1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP7 dly4p dly3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP8 dly4 vss dly4p vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMN8 dly4 vdd dly4n vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMN7 dly4n dly3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP9 dly5p dly4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP10 dly5 vss dly5p vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMN10 dly5 vdd dly5n vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMN9 dly5n dly4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
x3 dly2 vss vss vdd vdd ckd1b sky130_fd_sc_hd__inv_1
x4 ckd1b vss vss vdd vdd ckd1 sky130_fd_sc_hd__inv_1
x5 dly5 vss vss vdd vdd ckd2 sky130_fd_sc_hd__inv_1
x6 ckd2 vss vss vdd vdd ckd2b sky130_fd_sc_hd__inv_1
x7 ckb en vss vss vdd vdd en2 sky130_fd_sc_hd__dfxtp_1
x8 ck ckd2 vss vss vdd vdd nc1 sky130_fd_sc_hd__nand2_1
x9 ckb ckd2b vss vss vdd vdd nc2 sky130_fd_sc_hd__nand2_1
x10 ck ckd2 en vss vss vdd vdd np1 sky130_fd_sc_hd__nand3_1
x11 ckd1 ckd2 en vss vss vdd vdd np1d sky130_fd_sc_hd__nand3_1
x12 ckb ckd2b en2 vss vss vdd vdd np2 sky130_fd_sc_hd__nand3_1
x13 ckd1b ckd2b en2 vss vss vdd vdd np2d sky130_fd_sc_hd__nand3_1
XMN11 tc1 vdd nc1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP11 tc1 vss nc1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
x15 nc1 vss vss vdd vdd ic1 sky130_fd_sc_hd__inv_1
XMN12 tc2 vdd nc2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP12 tc2 vss nc2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
x18 nc2 vss vss vdd vdd ic2 sky130_fd_sc_hd__inv_1
XMN13 tp1 vdd np1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP13 tp1 vss np1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
x21 np1 vss vss vdd vdd ip1 sky130_fd_sc_hd__inv_1
XMN14 tp1d vdd np1d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP14 tp1d vss np1d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
x24 np1d vss vss vdd vdd ip1d sky130_fd_sc_hd__inv_1
XMN15 tp2 vdd np2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP15 tp2 vss np2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
x27 np2 vss vss vdd vdd ip2 sky130_fd_sc_hd__inv_1
XMN16 tp2d vdd np2d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP16 tp2d vss np2d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
x30 np2d vss vss vdd vdd ip2d sky130_fd_sc_hd__inv_1
C1 ck vss 3f m=1
C2 ckb vss 3f m=1
C3 ckd2 vss 3f m=1
C4 ckd2b vss 3f m=1
C5 en vss 3f m=1
XMx14n c1 tc1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMx14p c1 tc1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XMx16n c1b ic1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMx16p c1b ic1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XMx17n c2 tc2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMx17p c2 tc2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XMx19n c2b ic2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMx19p c2b ic2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XMx20n p1 tp1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.9 nf=6 ad=0.5655 as=0.754 pd=5.64 ps=7.52 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMx20p p1 tp1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XMx22n p1b ip1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMx22p p1b ip1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XMx23n p1d tp1d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMx23p p1d tp1d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XMx25n p1db ip1d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMx25p p1db ip1d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XMx26n p2 tp2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMx26p p2 tp2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XMx28n p2b ip2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMx28p p2b ip2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XMx29n p2d tp2d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMx29p p2d tp2d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XMx31n p2db ip2d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMx31p p2db ip2d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
.ends
