* an element the extraction never writes
.subckt small VA VSSA
X0 VA VA VSSA VSSA npn13g2 nx=1
Q1 VA VA VSSA npn
.ends small
