v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 -60 380 60 380 {}
L 4 -60 0 -60 380 {}
L 4 60 0 60 380 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pix dir=in}
T {pix} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vcm dir=in}
T {vcm} -55 34 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=az dir=in}
T {az} -55 54 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=azb dir=in}
T {azb} -55 74 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=sin dir=in}
T {sin} -55 94 0 0 0.2 0.2 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=sinb dir=in}
T {sinb} -55 114 0 0 0.2 0.2 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=outp dir=out}
T {outp} -55 134 0 0 0.2 0.2 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=outn dir=out}
T {outn} -55 154 0 0 0.2 0.2 {}
L 7 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=c1 dir=in}
T {c1} -55 174 0 0 0.2 0.2 {}
L 7 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=c1b dir=in}
T {c1b} -55 194 0 0 0.2 0.2 {}
L 7 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=c2 dir=in}
T {c2} -55 214 0 0 0.2 0.2 {}
L 7 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=c2b dir=in}
T {c2b} -55 234 0 0 0.2 0.2 {}
L 7 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=vbn dir=in}
T {vbn} -55 254 0 0 0.2 0.2 {}
L 7 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=vbp dir=in}
T {vbp} -55 274 0 0 0.2 0.2 {}
L 7 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=vcn dir=in}
T {vcn} -55 294 0 0 0.2 0.2 {}
L 7 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=vcp dir=in}
T {vcp} -55 314 0 0 0.2 0.2 {}
L 7 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=vdd dir=inout}
T {vdd} -55 334 0 0 0.2 0.2 {}
L 7 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=vss dir=inout}
T {vss} -55 354 0 0 0.2 0.2 {}
T {@symname} -55 385 0 0 0.3 0.3 {}
T {@name} -55 -25 0 0 0.3 0.3 {}
