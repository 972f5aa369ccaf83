* hb tap interval

* The tap interval of the line on hb sections: half a section, the tap node, a whole section, the odd node
* and half a section on each of the three lines.
.subckt hb_tap_interval BL PL NL BR PR NR VBB IBIAS SIGN MAG3 MAG2 MAG1 MAG0 VDIG VSS

* base line
xlb0 BL b line_inductor_hb_half
xlb1 b bo line_inductor_hb
xlb2 bo BR line_inductor_hb_half

* collector lines
xlp0 PL p line_inductor_hb_half
xlp1 p po line_inductor_hb
xlp2 po PR line_inductor_hb_half
xln0 NL n line_inductor_hb_half
xln1 n no line_inductor_hb
xln2 no NR line_inductor_hb_half

* tap on the even node, capacitors on the odd node
xtap b p n VBB IBIAS SIGN MAG3 MAG2 MAG1 MAG0 VDIG VSS hb_tap_cell
xcaps bo po no VSS hb_line_caps
.ends hb_tap_interval
