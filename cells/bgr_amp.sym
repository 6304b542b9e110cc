v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -240 80 -240 {}
L 4 80 -240 80 240 {}
L 4 80 240 -80 240 {}
L 4 -80 240 -80 -240 {}
T {@symname} -60 -260 0 0 0.3 0.3 {}
T {@name} -60 245 0 0 0.3 0.3 {}
B 5 -82.5 -223 -77.5 -217 {name=D1 dir=inout}
L 7 -100 -220 -80 -220 {}
T {D1} -75 -225 0 0 0.2 0.2 {}
B 5 -82.5 -183 -77.5 -177 {name=D2 dir=inout}
L 7 -100 -180 -80 -180 {}
T {D2} -75 -185 0 0 0.2 0.2 {}
B 5 -82.5 -143 -77.5 -137 {name=TAIL dir=inout}
L 7 -100 -140 -80 -140 {}
T {TAIL} -75 -145 0 0 0.2 0.2 {}
B 5 -82.5 -103 -77.5 -97 {name=VBG dir=inout}
L 7 -100 -100 -80 -100 {}
T {VBG} -75 -105 0 0 0.2 0.2 {}
B 5 77.5 -103 82.5 -97 {name=SRC dir=inout}
L 7 80 -100 100 -100 {}
T {SRC} 45 -105 0 0 0.2 0.2 {}
B 5 77.5 -63 82.5 -57 {name=CL dir=inout}
L 7 80 -60 100 -60 {}
T {CL} 55 -65 0 0 0.2 0.2 {}
B 5 -82.5 -63 -77.5 -57 {name=PB dir=inout}
L 7 -100 -60 -80 -60 {}
T {PB} -75 -65 0 0 0.2 0.2 {}
B 5 -82.5 -23 -77.5 -17 {name=PC dir=inout}
L 7 -100 -20 -80 -20 {}
T {PC} -75 -25 0 0 0.2 0.2 {}
B 5 -82.5 17 -77.5 23 {name=NB dir=inout}
L 7 -100 20 -80 20 {}
T {NB} -75 15 0 0 0.2 0.2 {}
B 5 -82.5 57 -77.5 63 {name=PDH dir=inout}
L 7 -100 60 -80 60 {}
T {PDH} -75 55 0 0 0.2 0.2 {}
B 5 -82.5 97 -77.5 103 {name=PDL dir=inout}
L 7 -100 100 -80 100 {}
T {PDL} -75 95 0 0 0.2 0.2 {}
B 5 -82.5 137 -77.5 143 {name=VDDA dir=inout}
L 7 -100 140 -80 140 {}
T {VDDA} -75 135 0 0 0.2 0.2 {}
B 5 -82.5 177 -77.5 183 {name=VSSA dir=inout}
L 7 -100 180 -80 180 {}
T {VSSA} -75 175 0 0 0.2 0.2 {}
