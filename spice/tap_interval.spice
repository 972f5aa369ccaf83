* Tap interval

* Half a section, the tap node, a whole section, the odd node and half a section on each of the three lines,
* so that intervals placed end to end give whole sections between them.
.subckt tap_interval BL PL NL BR PR NR VBB IBIAS SIGN MAG3 MAG2 MAG1 MAG0 VDIG VSS

* base line
xlb0 BL b line_inductor_half
xlb1 b bo line_inductor
xlb2 bo BR line_inductor_half

* collector lines
xlp0 PL p line_inductor_half
xlp1 p po line_inductor
xlp2 po PR line_inductor_half
xln0 NL n line_inductor_half
xln1 n no line_inductor
xln2 no NR line_inductor_half

* tap on the even node, capacitors on the odd node
xtap b p n VBB IBIAS SIGN MAG3 MAG2 MAG1 MAG0 VDIG VSS tap_cell
xcaps bo po no VSS line_caps
.ends tap_interval
