* a subcircuit cut off before its .ends
.subckt small VA VSSA
X0 VSSA VSSA VSSA VSSA npn13g2 nx=1
X1 VA VA VSSA VSSA npn13g2 nx=1
