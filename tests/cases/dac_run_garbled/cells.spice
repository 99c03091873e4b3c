* two MIM units and their wiring
.subckt cdac top_p top_n vss
X0 top_p bridge_p cap_cmim l=2.5u w=2.5u
X1 top_n bridge_n cap_cmim l=2.5u w=2.5u
Cw0 top_p vss 1e-14
Cw1 bridge_p top_p 2e-15
C2 bridge_n vss 4.5e-15
Cw3 top_n bridge_n 2e-15
.ends
