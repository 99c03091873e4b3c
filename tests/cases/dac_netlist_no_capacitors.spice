* a schematic, no extraction
.subckt cdac top_p top_n vss
X0 top_p bridge_p cap_cmim l=2.5u w=2.5u
.ends
