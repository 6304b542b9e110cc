v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT BIAS} -600 -500 0 0 0.5 0.5 {}
T {beta multiplier in weak inversion: I = n VT ln 8 / RB, 1 uA per branch, PTAT over rppd like the core's load} -600 -460 0 0 0.25 0.25 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=PB}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=PC}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=NB}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=PBT}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=KICK}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=TENH}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=PDH}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=PDL}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 20 -230 0 1 {name=l12 lab=VDDA}
C {lab_pin.sym} 20 -170 0 1 {name=l13 lab=P3}
C {lab_pin.sym} 20 -200 0 1 {name=l14 lab=VDDA}
T {mirror unit: 1 uA, Vsg 0.9 V} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP3C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=PC}
C {lab_pin.sym} 20 -30 0 1 {name=l16 lab=P3}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=PB}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=VDDA}
T {cascode: VDDA rejection of the reference} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 420 -230 0 1 {name=l20 lab=VDDA}
C {lab_pin.sym} 420 -170 0 1 {name=l21 lab=P4}
C {lab_pin.sym} 420 -200 0 1 {name=l22 lab=VDDA}
T {equal to MP3} 460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP4C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode of MP4, L 1 um for headroom} 340 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l23 lab=PC}
C {lab_pin.sym} 420 -30 0 1 {name=l24 lab=P4}
C {lab_pin.sym} 420 30 0 1 {name=l25 lab=NB}
C {lab_pin.sym} 420 0 0 1 {name=l26 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN2 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 20 170 0 1 {name=l28 lab=PB}
C {lab_pin.sym} 20 230 0 1 {name=l29 lab=NR}
C {lab_pin.sym} 20 200 0 1 {name=l30 lab=VSSA}
T {K = 8 fingers of the MN1 unit} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RB w=2e-6 l=560e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l31 lab=NR}
C {lab_pin.sym} 0 430 0 0 {name=l32 lab=VSSA}
T {about 72 kOhm: dVgs of 70 mV gives 1 uA} 20 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 420 170 0 1 {name=l34 lab=NB}
C {lab_pin.sym} 420 230 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 420 200 0 1 {name=l36 lab=VSSA}
T {unit, weak inversion at 1 uA} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MN5 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l37 lab=NB}
C {lab_pin.sym} 820 170 0 1 {name=l38 lab=PC}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=VSSA}
T {1 uA into the cascode bias} 860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=MPCD l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l41 lab=PC}
C {lab_pin.sym} 820 -130 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 820 -70 0 1 {name=l43 lab=PC}
C {lab_pin.sym} 820 -100 0 1 {name=l44 lab=VDDA}
T {weak diode: PC sits 0.5 V below PB for the mirrors' Vsd} 860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN6 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 1220 170 0 1 {name=l46 lab=T1}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=VSSA}
T {1 uA for the test buffer} 1260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN6S l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l49 lab=TENH}
C {lab_pin.sym} 1220 -30 0 1 {name=l50 lab=PBT}
C {lab_pin.sym} 1220 30 0 1 {name=l51 lab=T1}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=VSSA}
T {on only in test mode} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MPT l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l53 lab=PBT}
C {lab_pin.sym} 1220 -230 0 1 {name=l54 lab=VDDA}
C {lab_pin.sym} 1220 -170 0 1 {name=l55 lab=PBT}
C {lab_pin.sym} 1220 -200 0 1 {name=l56 lab=VDDA}
T {PBT diode, mirrored in tbuf at l=10u} 1260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MPTU l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l57 lab=TENH}
C {lab_pin.sym} 1620 -230 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 1620 -170 0 1 {name=l59 lab=PBT}
C {lab_pin.sym} 1620 -200 0 1 {name=l60 lab=VDDA}
T {test off: PBT to VDDA} 1660 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MK l=200u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l61 lab=KICK}
C {lab_pin.sym} 1620 170 0 1 {name=l62 lab=PB}
C {lab_pin.sym} 1620 230 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 1620 200 0 1 {name=l64 lab=VSSA}
T {start-up kick: a weak pull on PB; at l=20u the output source overshot VBG to 1.62 V on PD release} 1660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MPD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -200 0 0 {name=l65 lab=PDL}
C {lab_pin.sym} 2020 -230 0 1 {name=l66 lab=VDDA}
C {lab_pin.sym} 2020 -170 0 1 {name=l67 lab=PB}
C {lab_pin.sym} 2020 -200 0 1 {name=l68 lab=VDDA}
T {power-down: PB to VDDA} 2060 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l69 lab=PDL}
C {lab_pin.sym} 2020 -30 0 1 {name=l70 lab=VDDA}
C {lab_pin.sym} 2020 30 0 1 {name=l71 lab=PC}
C {lab_pin.sym} 2020 0 0 1 {name=l72 lab=VDDA}
T {power-down: PC to VDDA} 2060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=MPD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -200 0 0 {name=l73 lab=PDL}
C {lab_pin.sym} 2420 -230 0 1 {name=l74 lab=VDDA}
C {lab_pin.sym} 2420 -170 0 1 {name=l75 lab=PBT}
C {lab_pin.sym} 2420 -200 0 1 {name=l76 lab=VDDA}
T {power-down: PBT to VDDA} 2460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MND1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 200 0 0 {name=l77 lab=PDH}
C {lab_pin.sym} 2420 170 0 1 {name=l78 lab=NB}
C {lab_pin.sym} 2420 230 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 2420 200 0 1 {name=l80 lab=VSSA}
T {power-down: NB to VSSA} 2460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 500 0 0 {name=MKC l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l101 lab=KICK}
C {lab_pin.sym} 1620 470 0 1 {name=l102 lab=PC}
C {lab_pin.sym} 1620 530 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 1620 500 0 1 {name=l104 lab=VSSA}
T {start-up kick: PC low, so the cascodes conduct} 1660 490 0 0 0.2 0.2 {}
