* Generated from design/xschem/cds_amp.sch by xschem (make netlists). Edit the schematic, not this file.
.subckt cds_amp pix vcm az azb sin sinb outp outn c1 c1b c2 c2b vbn vbp vcn vcp vdd vss
*.PININFO pix:I vcm:I az:I azb:I sin:I sinb:I outp:O outn:O c1:I c1b:I c2:I c2b:I vbn:I vbp:I vcn:I vcp:I vdd:B vss:B
XM_sin_np pix sin ap vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_sin_pp pix sinb ap vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_sin_dnp ap sinb ap vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_sin_dpp ap sin ap vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XC_inp0 sump ap sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_fp0 sump bp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_inp1 sump ap sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_fp1 sump bp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_inp2 sump ap sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_fp2 sump bp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_inp3 sump ap sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_fp3 sump bp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XM_az_np outp az sump vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_az_pp outp azb sump vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_az_dnp sump azb sump vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_az_dpp sump az sump vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_ref_np vcm az bp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_ref_pp vcm azb bp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_fb_np outp azb bp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_fb_pp outp az bp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
C_w_ap ap vss 110f m=1
C_w_bp bp vss 110f m=1
C_w_sump sump vss 10f m=1
XM_sin_nn vcm sin an vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_sin_pn vcm sinb an vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_sin_dnn an sinb an vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_sin_dpn an sin an vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XC_inn0 sumn an sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_fn0 sumn bn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_inn1 sumn an sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_fn1 sumn bn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_inn2 sumn an sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_fn2 sumn bn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_inn3 sumn an sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_fn3 sumn bn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XM_az_nn outn az sumn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_az_pn outn azb sumn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_az_dnn sumn azb sumn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_az_dpn sumn az sumn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_ref_nn vcm az bn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_ref_pn vcm azb bn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_fb_nn outn azb bn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XM_fb_pn outn az bn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
C_w_an an vss 110f m=1
C_w_bn bn vss 110f m=1
C_w_sumn sumn vss 10f m=1
x_ota sumn sump outp outn vcm c1 c1b c2 c2b vbn vbp vcn vcp vdd vss ota
XC_inp4 sump ap sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_fp4 sump bp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_inp5 sump ap sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_fp5 sump bp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_inn4 sumn an sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_fn4 sumn bn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_inn5 sumn an sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_fn5 sumn bn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
XC_ld0 outp outn sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
XC_ld1 outn outp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
.ends
