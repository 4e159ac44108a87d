* ---------------------------------------------------------------- pixel.spice
* Four-transistor pixel and column line bench model

* v(level) is the line step of the row being read as a fraction of the 0.5 V
* full scale, taken while rowtx is high. noise is the rms reset level of the
* floating diffusion (kT/C of 32 fF at 27 C), drawn anew at intervals of row.
* The default draws once a run, because a step of the draw in mid-run can
* stall the time step. scale is the charge per volt of line step, set at tt.
.subckt pixel pix rowrst rowtx level vdd vss
+ noise=0.36m row=1 boost=1 cline=2p cfd=31f scale=37.8f

* ---------------------------------------------------------------- row driver
* Behavioural level shifter of the row driver. Reset and row-select gates sit
* a boost above vdd so that the reset is hard and the select device drops little.
Breset  rg      vss  V = v(rowrst,vss) * (1 + boost / max(v(vdd,vss), 0.5))
Bselect rs      vss  V = v(vdd,vss) + boost

* ---------------------------------------------------------------- reset
* The reset level carries its kT/C noise as a seeded draw on the reset drain,
* held between draws. The gate overlap of the real reset device gives the
* feedthrough when rg falls. The diffusion is 32 fF with the transfer
* capacitor, so that its feedthrough of about 10 mV has settled on the 6 pF
* line (with Cin) in the cycle and a half before az opens.
Vnoise  rd      vdd  dc 0 trrandom(2 {row} 0 {noise} 0)
Xreset  rd      rg   fd  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cfd     fd      vss  {cfd}

* ---------------------------------------------------------------- charge transfer
* xfer moves to v(level) with a 50 ns time constant while rowtx is high,
* holds while both controls are low and returns to 0 during reset.
* The diffusion loses the signal charge through a 1 fF coupling capacitor, so
* the charge is exact and does not depend on the time step.
Bxfer   vss     xfer I = 20u * (v(rowtx,vss) / max(v(vdd,vss), 0.5) * (v(level,vss) - v(xfer))
+                          - v(rowrst,vss) / max(v(vdd,vss), 0.5) * v(xfer))
Cxfer   xfer    vss  1p
Rxfer   xfer    vss  1T
Bcharge charge  vss  V = -0.5 * scale / 1f * v(xfer)
Ccharge charge  fd   1f

* ---------------------------------------------------------------- readout
* The follower gate is kept small against the diffusion, because its Cgs
* bootstraps the diffusion to the line and slows the line after reset.
Xfollow vdd     fd   sf  vss  sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
Xselect sf      rs   pix vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- column line
* The 2 pF of the column line is part of this model, not of the benches.
Cline   pix     vss  {cline}
.ends pixel
