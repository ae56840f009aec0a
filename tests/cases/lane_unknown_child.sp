* Two line sections, the second one an undefined subcircuit
.subckt two_sections near far ref
x1 near middle ref line_section
x2 middle far ref line_sectoin
.ends

.subckt line_section line_in line_out ref
lline line_in line_skin 184.3p
rline line_skin line_out 0.4
cline line_out ref 61.2f
.ends
