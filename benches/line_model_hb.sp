* line_model_hb: buffer and tap responses and node admittances of the hb line for the weight synthesis

.include $ROOT/spice/inductor.spice
.param load_drop = 0.039

* supplies, one bias tree for each block
VCC vcc 0 {vdd}
VDIG vdig 0 {vdig}
IREF1 vcc iref1 DC 100u
IREF2 vcc iref2 DC 100u
IREF3 vcc iref3 DC 100u
IREF4 vcc iref4 DC 100u
IREF5 vcc iref5 DC 100u
xbias1 vcc 0 iref1 0 0 0 0 0 0 0 0 ib_in 0 vbb1 vbin1 vbo1 bias_tree
xbias2 vcc 0 iref2 0 0 0 0 0 0 0 0 0 ib_out vbb2 vbin2 vbo2 bias_tree
xbias3 vcc 0 iref3 ib_tap3 0 0 0 0 0 0 0 0 0 vbb3 vbin3 vbo3 bias_tree
xbias4 vcc 0 iref4 ib_tap4 0 0 0 0 0 0 0 0 0 vbb4 vbin4 vbo4 bias_tree
xbias5 vcc 0 iref5 ib_tap5 0 0 0 0 0 0 0 0 0 vbb5 vbin5 vbo5 bias_tree

* input buffer from a 50 ohm port through 1 nF into the base line's first half section and four sections
* of 115 fF, ended in 48 ohm
VSIN sin 0 DC 0 AC 1
RSIN sin pin 50
CSIN pin rfin 1n
xin vcc 0 rfin line vbin1 ib_in hb_input_buffer
xlb0 line b0 line_inductor_hb_half
cline_b0 b0 0 115f
xlb1 b0 b1 line_inductor_hb
cline_b1 b1 0 115f
xlb2 b1 b2 line_inductor_hb
cline_b2 b2 0 115f
xlb3 b2 b3 line_inductor_hb
cline_b3 b3 0 115f
xlb4 b3 b4 line_inductor_hb
cline_b4 b4 0 115f
xlb5 b4 bend line_inductor_hb_half
RBEND bend vbb1 48

* output buffer fed at node 0 of both collector lines, behind their first half sections, with a differential
* test current; four sections of 115 fF toward the far ends, ended in 48 ohm
* The taps draw half of their 12.5 mA a line out of node 0. The DC is drawn by sources of its own, so that the
* test current keeps the sign of line_model.
xlp0 inp p0 line_inductor_hb_half
xln0 inn n0 line_inductor_hb_half
cline_p0 p0 0 115f
cline_n0 n0 0 115f
IP0 0 p0 DC 0 AC 0.5
IN0 0 n0 DC 0 AC 0.5 180
IDCP0 p0 0 DC 6.24m
IDCN0 n0 0 DC 6.24m
xlp1 p0 p1 line_inductor_hb
xln1 n0 n1 line_inductor_hb
cline_p1 p1 0 115f
cline_n1 n1 0 115f
xlp2 p1 p2 line_inductor_hb
xln2 n1 n2 line_inductor_hb
cline_p2 p2 0 115f
cline_n2 n2 0 115f
xlp3 p2 p3 line_inductor_hb
xln3 n2 n3 line_inductor_hb
cline_p3 p3 0 115f
cline_n3 n3 0 115f
xlp4 p3 p4 line_inductor_hb
xln4 n3 n4 line_inductor_hb
cline_p4 p4 0 115f
cline_n4 n4 0 115f
xlp5 p4 pend line_inductor_hb_half
xln5 n4 nend line_inductor_hb_half
RPEND pend vcc 48
RNEND nend vcc 48
xout vcc 0 inp inn rfout vbo2 ib_out hb_output_buffer
COUT rfout pout 1n
RPOUT pout 0 50

* VBB of the tap benches with the other seven taps' and the far end's decoupling
xcvbb3 vbb3 0 cap_cmim w=72e-6 l=72e-6 m=8
xcvbb4 vbb4 0 cap_cmim w=72e-6 l=72e-6 m=8
xcvbb5 vbb5 0 cap_cmim w=72e-6 l=72e-6 m=8

* tap cell at code 0, BASE driven through 50 ohm with its DC from VBB
LFEED3 vbb3 base3 1u
VSB base_source 0 DC 0 AC 1
CSB base_source base_ac 1u
RSB base_ac base3 50
VCP3 col3 0 DC {vdd - 0.30 + load_drop}
RCP3 col3 outp3 25
RCN3 col3 outn3 25
xtap3 base3 outp3 outn3 vbb3 ib_tap3 0 0 0 0 0 vdig 0 hb_tap_cell

* tap cell at code 0, OUTP and OUTN driven in antiphase through 25 ohm
LFEED4 vbb4 base4 1u
CB4 base4 0 1u
RB4 base4 0 50
VCP4 outp_source 0 DC {vdd - 0.30 + load_drop} AC 0.5
VCN4 outn_source 0 DC {vdd - 0.30 + load_drop} AC 0.5 180
RCP4 outp_source outp4 25
RCN4 outn_source outn4 25
xtap4 base4 outp4 outn4 vbb4 ib_tap4 0 0 0 0 0 vdig 0 hb_tap_cell

* tap cell at full scale, BASE driven through 50 ohm, the collectors into 25 ohm each
LFEED5 vbb5 base5 1u
VSG gain_source 0 DC 0 AC 1
CSG gain_source gain_ac 1u
RSG gain_ac base5 50
VCP5 col5 0 DC {vdd - 0.30 + load_drop}
RCP5 col5 outp5 25
RCN5 col5 outn5 25
xtap5 base5 outp5 outn5 vbb5 ib_tap5 0 vdig vdig vdig vdig vdig 0 hb_tap_cell

* odd node, B through 50 ohm, P and N in antiphase through 50 ohm
VCB cb_source 0 DC 1.25 AC 1
RCB cb_source cb 50
VCCP cp_source 0 DC {vdd - 0.30} AC 0.5
VCCN cn_source 0 DC {vdd - 0.30} AC 0.5 180
RCCP cp_source cp 50
RCCN cn_source cn 50
xcaps cb cp cn 0 hb_line_caps

.option method=gear reltol=1e-4
.save v(base5) v(outp5) v(outn5) v(b0) v(pout) v(base_ac) v(base3) v(outp_source) v(outp4) v(cb_source) v(cb) v(cp_source) v(cp)

.control
set num_threads=1
echo "line_model_hb: operating point"
op

* sweep the synthesis grid, 9.6 to 20.4 GHz in 30 MHz steps
echo "line_model_hb: ac sweep"
ac lin 361 9.6e9 20.4e9
let omega = 2 * pi * frequency

* input buffer: node 0 over the incident wave, output buffer: RFOUT over 25 ohm times the differential current
let h_in = v(b0) / 0.5
let h_out = v(pout) / 25

* full-scale tap gain over its value at 15 GHz
let h_tap = (v(outp5) - v(outn5)) / v(base5)
let h_tap = h_tap / h_tap[180]

* node admittances: tap BASE, tap collector in differential mode, odd-node B and P
let y_tap_base = (v(base_ac) - v(base3)) / (50 * v(base3))
let y_tap_collector = (v(outp_source) - v(outp4)) / (25 * v(outp4))
let y_odd_base = (v(cb_source) - v(cb)) / (50 * v(cb))
let y_odd_collector = (v(cp_source) - v(cp)) / (50 * v(cp))
let h_in_re = real(h_in)
let h_in_im = imag(h_in)
let h_out_re = real(h_out)
let h_out_im = imag(h_out)
let h_tap_re = real(h_tap)
let h_tap_im = imag(h_tap)
let c_tap_base_ff = real(imag(y_tap_base) / omega * 1e15)
let g_tap_base_ms = real(real(y_tap_base) * 1e3)
let c_tap_collector_ff = real(imag(y_tap_collector) / omega * 1e15)
let g_tap_collector_ms = real(real(y_tap_collector) * 1e3)
let c_odd_base_ff = real(imag(y_odd_base) / omega * 1e15)
let g_odd_base_ms = real(real(y_odd_base) * 1e3)
let c_odd_collector_ff = real(imag(y_odd_collector) / omega * 1e15)
let g_odd_collector_ms = real(real(y_odd_collector) * 1e3)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata line_model.dat h_in_re h_in_im h_out_re h_out_im h_tap_re h_tap_im c_tap_base_ff g_tap_base_ms c_tap_collector_ff g_tap_collector_ms c_odd_base_ff g_odd_base_ms c_odd_collector_ff g_odd_collector_ms

* figures at 15 GHz
meas ac tap_base_ff find c_tap_base_ff at=15e9
meas ac tap_collector_ff find c_tap_collector_ff at=15e9
meas ac odd_base_ff find c_odd_base_ff at=15e9
meas ac odd_collector_ff find c_odd_collector_ff at=15e9
.endc
.end
