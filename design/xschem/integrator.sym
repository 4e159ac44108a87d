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
L 4 -60 600 60 600 {}
L 4 -60 0 -60 600 {}
L 4 60 0 60 600 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vinp dir=in}
T {vinp} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vinn dir=in}
T {vinn} -55 34 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=dacap dir=in}
T {dacap} -55 54 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=dacan dir=in}
T {dacan} -55 74 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=dacbp dir=in}
T {dacbp} -55 94 0 0 0.2 0.2 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=dacbn dir=in}
T {dacbn} -55 114 0 0 0.2 0.2 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=outp dir=out}
T {outp} -55 134 0 0 0.2 0.2 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=outn dir=out}
T {outn} -55 154 0 0 0.2 0.2 {}
L 7 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=p1 dir=in}
T {p1} -55 174 0 0 0.2 0.2 {}
L 7 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=p1b dir=in}
T {p1b} -55 194 0 0 0.2 0.2 {}
L 7 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=p1d dir=in}
T {p1d} -55 214 0 0 0.2 0.2 {}
L 7 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=p1db dir=in}
T {p1db} -55 234 0 0 0.2 0.2 {}
L 7 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=p2 dir=in}
T {p2} -55 254 0 0 0.2 0.2 {}
L 7 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=p2b dir=in}
T {p2b} -55 274 0 0 0.2 0.2 {}
L 7 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=p2d dir=in}
T {p2d} -55 294 0 0 0.2 0.2 {}
L 7 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=p2db dir=in}
T {p2db} -55 314 0 0 0.2 0.2 {}
L 7 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=rst dir=in}
T {rst} -55 334 0 0 0.2 0.2 {}
L 7 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=rstb dir=in}
T {rstb} -55 354 0 0 0.2 0.2 {}
L 7 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=vcm dir=in}
T {vcm} -55 374 0 0 0.2 0.2 {}
L 7 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=c1 dir=in}
T {c1} -55 394 0 0 0.2 0.2 {}
L 7 -80 420 -60 420 {}
B 5 -82.5 417.5 -77.5 422.5 {name=c1b dir=in}
T {c1b} -55 414 0 0 0.2 0.2 {}
L 7 -80 440 -60 440 {}
B 5 -82.5 437.5 -77.5 442.5 {name=c2 dir=in}
T {c2} -55 434 0 0 0.2 0.2 {}
L 7 -80 460 -60 460 {}
B 5 -82.5 457.5 -77.5 462.5 {name=c2b dir=in}
T {c2b} -55 454 0 0 0.2 0.2 {}
L 7 -80 480 -60 480 {}
B 5 -82.5 477.5 -77.5 482.5 {name=vbn dir=in}
T {vbn} -55 474 0 0 0.2 0.2 {}
L 7 -80 500 -60 500 {}
B 5 -82.5 497.5 -77.5 502.5 {name=vbp dir=in}
T {vbp} -55 494 0 0 0.2 0.2 {}
L 7 -80 520 -60 520 {}
B 5 -82.5 517.5 -77.5 522.5 {name=vcn dir=in}
T {vcn} -55 514 0 0 0.2 0.2 {}
L 7 -80 540 -60 540 {}
B 5 -82.5 537.5 -77.5 542.5 {name=vcp dir=in}
T {vcp} -55 534 0 0 0.2 0.2 {}
L 7 -80 560 -60 560 {}
B 5 -82.5 557.5 -77.5 562.5 {name=vdd dir=inout}
T {vdd} -55 554 0 0 0.2 0.2 {}
L 7 -80 580 -60 580 {}
B 5 -82.5 577.5 -77.5 582.5 {name=vss dir=inout}
T {vss} -55 574 0 0 0.2 0.2 {}
T {@symname} -55 605 0 0 0.3 0.3 {}
T {@name} -55 -25 0 0 0.3 0.3 {}
