* Reflection sweep shared by the line termination benches

* Each bench sets band_low and band_high with .csparam before it includes this file.

* supplies; VBB through the bias tree's estimated output resistance
VCC vcc 0 {vdd}
VVBB vbb_source 0 DC 1.25
RVBB vbb_source vbb 200

* each line end from a 50 ohm line at its DC level: the base line at VBB, the
* collector lines at VCC - 0.30 V with the 6.25 mA that a collector line carries
VB b_source 0 DC 1.25 AC 1
RB b_source base 50
VP p_source 0 DC {vdd - 0.6125} AC 0
RP p_source outp 50
VN n_source 0 DC {vdd - 0.6125} AC 0
RN n_source outn 50

xdut base outp outn vbb vcc 0 line_termination

.control
set num_threads=1
setplot const
let reflection_base_db = 0
let reflection_outp_db = 0
let reflection_outn_db = 0

* drive one end at a time; the others stay matched at AC ground
echo "line_termination: base-line end"
ac lin 61 $&band_low $&band_high
let gamma_db = db(2 * v(base) - 1)
let const.reflection_base_db = vecmax(gamma_db)
destroy all
alter VB acmag = 0
alter VP acmag = 1
echo "line_termination: collector line P end"
ac lin 61 $&band_low $&band_high
let gamma_db = db(2 * v(outp) - 1)
let const.reflection_outp_db = vecmax(gamma_db)
destroy all
alter VP acmag = 0
alter VN acmag = 1
echo "line_termination: collector line N end"
ac lin 61 $&band_low $&band_high
let gamma_db = db(2 * v(outn) - 1)
let const.reflection_outn_db = vecmax(gamma_db)
destroy all
setplot const

* largest of the three ends
let reflection_max_db = max(reflection_base_db, max(reflection_outp_db, reflection_outn_db))
echo "reflection_base_db = $&reflection_base_db"
echo "reflection_outp_db = $&reflection_outp_db"
echo "reflection_outn_db = $&reflection_outn_db"
echo "reflection_max_db = $&reflection_max_db"
.endc
