* Generated from design/xschem/ota.sch by xschem (make netlists). Edit the schematic, not this file.
.subckt ota inp inn outp outn vcm c1 c1b c2 c2b vbn vbp vcn vcp vdd vss
*.PININFO inp:I inn:I outp:O outn:O vcm:I c1:I c1b:I c2:I c2b:I vbn:I vbp:I vcn:I vcp:I vdd:B vss:B
XM1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0.0097 nrs=0.0097 sa=0
+ sb=0 sd=0 mult=1 m=1
XM2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0.0097 nrs=0.0097 sa=0
+ sb=0 sd=0 mult=1 m=1
XM3 outn vcp foldn vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0
+ sd=0 mult=1 m=1
XM4 outp vcp foldp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0
+ sd=0 mult=1 m=1
XM5 outn vcn sinkn vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
+ mult=1 m=1
XM6 outp vcn sinkp vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
+ mult=1 m=1
XM7 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0
+ sd=0 mult=14 m=14
XM23 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0
+ sd=0 mult=14 m=14
XM39 tail vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
+ mult=20 m=20
XM61 sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
+ mult=4 m=4
XM66 sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
+ mult=4 m=4
XC1 cmfb outp sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
XC2 cmfb outn sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
XC3 rpt rpb sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
XC4 rnt rnb sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
XM71 rpt c1 vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0
+ sd=0 mult=1 m=1
XM72 rpt c1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XM73 rpb c1 cmref vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XM74 rpb c1b cmref vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XM75 rnt c1 vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0
+ sd=0 mult=1 m=1
XM76 rnt c1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XM77 rnb c1 cmref vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XM78 rnb c1b cmref vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XM79 rpt c2 outp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XM80 rpt c2b outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XM81 rpb c2 cmfb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XM82 rpb c2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XM83 rnt c2 outn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XM84 rnt c2b outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XM85 rnb c2 cmfb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XM86 rnb c2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XM87 cmref_fold vbp vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0
+ sb=0 sd=0 mult=2 m=2
XM88 cmref vcp cmref_fold vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414
+ sa=0 sb=0 sd=0 mult=1 m=1
XM89 cmref vcn cmref_sink vss sky130_fd_pr__nfet_01v8 L=1 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 nrd=0.3222 nrs=0.3222 sa=0
+ sb=0 sd=0 mult=1 m=1
XM91 cmref_sink cmref vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0
+ sd=0 mult=2 m=2
XC10 cmref vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
.ends
