v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -500 -260 0 0 {name=p2 lab=OUT}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=PBT}
C {ipin.sym} -500 -180 0 0 {name=p4 lab=TENH}
C {ipin.sym} -500 -140 0 0 {name=p5 lab=TENL}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -500 -60 0 0 {name=p7 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MH l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l8 sig_type=std_logic lab=TENL}
C {lab_pin.sym} 20 -430 2 0 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -370 2 0 {name=l10 sig_type=std_logic lab=VH}
C {lab_pin.sym} 20 -400 2 0 {name=l11 sig_type=std_logic lab=VDDA}
T {header, off with TENH = 0} -60 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MPB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l12 sig_type=std_logic lab=TENH}
C {lab_pin.sym} 320 -430 2 0 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 -370 2 0 {name=l14 sig_type=std_logic lab=PBT}
C {lab_pin.sym} 320 -400 2 0 {name=l15 sig_type=std_logic lab=VDDA}
T {mirror gates to VDDA when off} 240 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M5 l=10u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l16 sig_type=std_logic lab=PBT}
C {lab_pin.sym} 20 -230 2 0 {name=l17 sig_type=std_logic lab=VH}
C {lab_pin.sym} 20 -170 2 0 {name=l18 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -200 2 0 {name=l19 sig_type=std_logic lab=VDDA}
T {tail 2 uA, 2 units of PBT} -60 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -170 0 0 0 {name=l20 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -130 -30 2 0 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -130 30 2 0 {name=l22 sig_type=std_logic lab=D1}
C {lab_pin.sym} -130 0 2 0 {name=l23 sig_type=std_logic lab=VDDA}
T {pair, inverting input; well on VDDA like M2} -210 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 0 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 130 0 0 0 {name=l24 sig_type=std_logic lab=IN}
C {lab_pin.sym} 170 -30 2 0 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 170 30 2 0 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 170 0 2 0 {name=l27 sig_type=std_logic lab=VDDA}
T {pair, gm 9 uS; well on VDDA, not TAIL: TAIL follows OUT while slewing and would lift a half-closed MUXO} 90 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 200 0 0 {name=M3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -170 200 0 0 {name=l28 sig_type=std_logic lab=D1}
C {lab_pin.sym} -130 170 2 0 {name=l29 sig_type=std_logic lab=D1}
C {lab_pin.sym} -130 230 2 0 {name=l30 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -130 200 2 0 {name=l31 sig_type=std_logic lab=VSSA}
T {long L: first-stage gain} -210 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 200 0 0 {name=M4 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror load, matched to M3} 90 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 130 200 0 0 {name=l32 sig_type=std_logic lab=D1}
C {lab_pin.sym} 170 170 2 0 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} 170 230 2 0 {name=l34 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 170 200 2 0 {name=l35 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=M6 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l36 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 170 2 0 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 520 230 2 0 {name=l38 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 200 2 0 {name=l39 sig_type=std_logic lab=VSSA}
T {weak inversion: gm 180 uS} 440 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=M7 l=10u w=48u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l40 sig_type=std_logic lab=PBT}
C {lab_pin.sym} 520 -230 2 0 {name=l41 sig_type=std_logic lab=VH}
C {lab_pin.sym} 520 -170 2 0 {name=l42 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 520 -200 2 0 {name=l43 sig_type=std_logic lab=VDDA}
T {24 uA: 13 uA pad load at 1.3 V} 440 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -50 0 0 {name=RZ w=1u l=60u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -80 2 0 {name=l44 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 -20 2 0 {name=l45 sig_type=std_logic lab=Z}
T {16 kOhm, zero into the LHP} 240 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=CC model=cap_cmim w=57u l=57u m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 2 0 {name=l46 sig_type=std_logic lab=Z}
C {lab_pin.sym} 300 130 2 0 {name=l47 sig_type=std_logic lab=OUT}
T {4.8 pF Miller: tail / CC slews no faster than M7 pulls up, so X falls less} 240 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 400 0 0 {name=MG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 130 400 0 0 {name=l48 sig_type=std_logic lab=TENL}
C {lab_pin.sym} 170 370 2 0 {name=l49 sig_type=std_logic lab=X}
C {lab_pin.sym} 170 430 2 0 {name=l50 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 170 400 2 0 {name=l51 sig_type=std_logic lab=VSSA}
T {holds M6 off with TENH = 0} 90 445 0 0 0.2 0.2 {}
T {M6 GATE CLAMP} -500 600 0 0 0.5 0.5 {}
T {lifts X at entry before M7 drives OUT, and holds it near M6's threshold while slewing; off at the operating point} -500 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 800 0 0 {name=MPS l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 800 0 0 {name=l60 sig_type=std_logic lab=TENL}
C {lab_pin.sym} -80 770 2 0 {name=l61 sig_type=std_logic lab=VH}
C {lab_pin.sym} -80 830 2 0 {name=l62 sig_type=std_logic lab=GT}
C {lab_pin.sym} -80 800 2 0 {name=l63 sig_type=std_logic lab=VDDA}
T {starved, on with the header, before PBT settles: 1.03 to 1.18 uA over the corners} -160 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MR2 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l64 sig_type=std_logic lab=GT}
C {lab_pin.sym} 320 770 2 0 {name=l65 sig_type=std_logic lab=GT}
C {lab_pin.sym} 320 830 2 0 {name=l66 sig_type=std_logic lab=GM}
C {lab_pin.sym} 320 800 2 0 {name=l67 sig_type=std_logic lab=VSSA}
T {level shift matched to MCL at 40 x its width} 240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MR1 l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l68 sig_type=std_logic lab=GM}
C {lab_pin.sym} 320 970 2 0 {name=l69 sig_type=std_logic lab=GM}
C {lab_pin.sym} 320 1030 2 0 {name=l70 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 1000 2 0 {name=l71 sig_type=std_logic lab=VSSA}
T {M6 replica, same l, at 1/10 to 1/32 of its current density: GM sits under X} 240 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=MCL l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 800 0 0 {name=l72 sig_type=std_logic lab=GT}
C {lab_pin.sym} 720 770 2 0 {name=l73 sig_type=std_logic lab=VH}
C {lab_pin.sym} 720 830 2 0 {name=l74 sig_type=std_logic lab=X}
C {lab_pin.sym} 720 800 2 0 {name=l75 sig_type=std_logic lab=VSSA}
T {clamp: sources into X below GM; 4 um lifts X at entry, under 1.3 nA at the operating point} 640 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 800 0 0 {name=MGR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 800 0 0 {name=l76 sig_type=std_logic lab=TENL}
C {lab_pin.sym} 1120 770 2 0 {name=l77 sig_type=std_logic lab=GT}
C {lab_pin.sym} 1120 830 2 0 {name=l78 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1120 800 2 0 {name=l79 sig_type=std_logic lab=VSSA}
T {clamp off with TENH = 0, same start at every entry} 1040 845 0 0 0.2 0.2 {}
