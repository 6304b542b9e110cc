v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ERROR AMPLIFIER AND OUTPUT STAGE} -600 -500 0 0 0.5 0.5 {}
T {two-stage Miller; input pair MP1/MP2 sits in bgr_core; output at VBG} -600 -460 0 0 0.25 0.25 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=D1}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=D2}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VBG}
C {iopin.sym} -400 -280 0 0 {name=p12 lab=SRC}
C {iopin.sym} -400 -240 0 0 {name=p13 lab=CL}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=PB}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=PC}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=NB}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=PDH}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=PDL}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -600 0 0 0 {name=p11 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPT1 l=4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l12 lab=GF}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 20 -170 0 1 {name=l14 lab=TA}
C {lab_pin.sym} 20 -200 0 1 {name=l15 lab=VDDA}
T {tail: 8 units, so D2 rises towards D1; gate on GF, as a tail on PB rings D1 with ripple above the mirror's pole} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPT1C l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=PC}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=TA}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l19 lab=VDDA}
T {cascode} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN3 l=16u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=D2}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=D2}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=VSSA}
C {lab_pin.sym} 20 300 0 1 {name=l23 lab=VSSA}
T {mirror load: long, strong inversion, low gm against the pair} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN4 l=16u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=D2}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=D1}
C {lab_pin.sym} 420 330 0 1 {name=l26 lab=VSSA}
C {lab_pin.sym} 420 300 0 1 {name=l27 lab=VSSA}
T {equal to MN3; D1 drives the second stage} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MN6 l=16u w=38u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l28 lab=D1}
C {lab_pin.sym} 820 270 0 1 {name=l29 lab=VBG}
C {lab_pin.sym} 820 330 0 1 {name=l30 lab=VSSA}
C {lab_pin.sym} 820 300 0 1 {name=l31 lab=VSSA}
T {second stage, 6 to 13 uA: at 38 um D1 - D2 is -17 to -30 mV and flat over temperature, so the offset it sets hardly drifts} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MPO l=4u w=80u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l32 lab=GF}
C {lab_pin.sym} 820 -230 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 820 -170 0 1 {name=l34 lab=OA}
C {lab_pin.sym} 820 -200 0 1 {name=l35 lab=VDDA}
T {output source: 20 units, 1.6 x the core load at ss_cold, so MN6 keeps its current under 2 uA of load} 860 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPOC l=1u w=80u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l36 lab=PC}
C {lab_pin.sym} 820 -30 0 1 {name=l37 lab=OA}
C {lab_pin.sym} 820 30 0 1 {name=l38 lab=SRC}
C {lab_pin.sym} 820 0 0 1 {name=l39 lab=VDDA}
T {cascode; its drain is a port of its own, joined to VBG in the top level through a current probe} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RZ w=2e-6 l=154e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l40 lab=VBG}
C {lab_pin.sym} 1200 30 0 0 {name=l41 lab=CZ}
T {20 kOhm: nulls the right-half-plane zero} 1220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CC model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l42 lab=CZ}
C {lab_pin.sym} 1200 230 0 0 {name=l43 lab=D1}
T {4 pF Miller} 1220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=CF[3:0] model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l44 lab=VBG}
C {lab_pin.sym} 1600 230 0 0 {name=l45 lab=VSSA}
T {CF: 4 x 5 pF on VBG, with the 2 pF load the output pole and the ripple shunt} 1620 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MNPD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l46 lab=PDH}
C {lab_pin.sym} 1220 470 0 1 {name=l47 lab=D1}
C {lab_pin.sym} 1220 530 0 1 {name=l48 lab=VSSA}
C {lab_pin.sym} 1220 500 0 1 {name=l49 lab=VSSA}
T {power-down: second-stage gate to VSSA} 1260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 500 0 0 {name=MNPD2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l50 lab=PDH}
C {lab_pin.sym} 1620 470 0 1 {name=l51 lab=VBG}
C {lab_pin.sym} 1620 530 0 1 {name=l52 lab=VSSA}
C {lab_pin.sym} 1620 500 0 1 {name=l53 lab=VSSA}
T {power-down: VBG to VSSA} 1660 490 0 0 0.2 0.2 {}
T {SECOND-STAGE GATE CLAMP} -600 700 0 0 0.5 0.5 {}
T {holds D1 near MN6's threshold while the first stage pulls it low at start-up, so MN6 sinks VBG's overshoot at once; off at the operating point} -600 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MPCR l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l200 lab=PB}
C {lab_pin.sym} 20 870 0 1 {name=l201 lab=VDDA}
C {lab_pin.sym} 20 930 0 1 {name=l202 lab=GR}
C {lab_pin.sym} 20 900 0 1 {name=l203 lab=VDDA}
T {replica current: one bias unit} 60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MR2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l210 lab=GR}
C {lab_pin.sym} 420 870 0 1 {name=l211 lab=GR}
C {lab_pin.sym} 420 930 0 1 {name=l212 lab=GM}
C {lab_pin.sym} 420 900 0 1 {name=l213 lab=VSSA}
T {level shift for MCL's gate, half MCL's width} 460 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=MR1 l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1100 0 0 {name=l220 lab=GM}
C {lab_pin.sym} 420 1070 0 1 {name=l221 lab=GM}
C {lab_pin.sym} 420 1130 0 1 {name=l222 lab=VSSA}
C {lab_pin.sym} 420 1100 0 1 {name=l223 lab=VSSA}
T {MN6 replica at about a tenth of its current density: GM sits below D1 at the operating point and under 2 uA of load} 460 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MCL l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l230 lab=GR}
C {lab_pin.sym} 820 870 0 1 {name=l231 lab=CL}
C {lab_pin.sym} 820 930 0 1 {name=l232 lab=D1}
C {lab_pin.sym} 820 900 0 1 {name=l233 lab=VSSA}
T {clamp: sources into D1 only when D1 falls to GM; 40 um keeps D1 within 20 mV of GM against the whole tail; drain on port CL for a current probe} 860 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MNPDG l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l240 lab=PDH}
C {lab_pin.sym} 1220 870 0 1 {name=l241 lab=GR}
C {lab_pin.sym} 1220 930 0 1 {name=l242 lab=VSSA}
C {lab_pin.sym} 1220 900 0 1 {name=l243 lab=VSSA}
T {power-down: clamp off} 1260 890 0 0 0.2 0.2 {}
T {SOURCE GATE FILTER} -600 1400 0 0 0.5 0.5 {}
T {MPO's and MPT1's gates follow PB below the corner and VDDA above it, where the bias loop no longer tracks VDDA} -600 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RF w=0.5e-6 l=5800e-6 model=rppd body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l300 lab=PB}
C {lab_pin.sym} 0 1630 0 0 {name=l301 lab=GF}
T {3 MOhm: draws at most 0.3 uA from PB while the kick pulls it; over an n-well on VDDA, so its body capacitance adds to CG} 20 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=CG model=cap_cmim w=32e-6 l=48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l302 lab=GF}
C {lab_pin.sym} 800 1630 0 0 {name=l303 lab=VDDA}
T {2.3 pF, bottom plate on VDDA: with RF and the gates a corner near 10 kHz; 2.3 rather than 1.5 pF so that the drawn GF's 7 fF to the substrate weighs less} 820 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1600 0 0 {name=MPDG l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1600 0 0 {name=l310 lab=PDL}
C {lab_pin.sym} 1220 1570 0 1 {name=l311 lab=VDDA}
C {lab_pin.sym} 1220 1630 0 1 {name=l312 lab=GF}
C {lab_pin.sym} 1220 1600 0 1 {name=l313 lab=VDDA}
T {power-down: GF to VDDA at once, not through RF} 1260 1590 0 0 0.2 0.2 {}
