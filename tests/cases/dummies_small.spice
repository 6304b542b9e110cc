* bgr_core in small: one shorted device of each kind, one with two terminals on one net
.subckt small VA VB TAIL D1 VSSA
X0 VA VA VSSA VSSA npn13g2 nx=1
X1 VSSA VSSA VSSA VSSA npn13g2 nx=1
X2 D1 VA TAIL TAIL sg13_hv_pmos ad=4.08p pd=24.68u as=4.08p ps=24.68u w=12u l=5u pre_layout=0
X3 TAIL TAIL TAIL TAIL sg13_hv_pmos ad=4.08p pd=24.68u as=4.08p ps=24.68u w=12u l=5u pre_layout=0
X4 VA net_1 VSSA rppd l=28u w=2u b=0
X5 VSSA VSSA VSSA rppd l=28u w=2u b=0
X6 net_1 VB VSSA rppd
+ l=28u w=2u b=0
X7 VB VSSA VSSA rppd l=28u w=2u b=0
Cw0 VA VSSA 1.5e-15
Rfloat0 net_1 0 1e15
.ends small
