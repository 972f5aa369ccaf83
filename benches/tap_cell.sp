tap_cell: BASE, OUTP and OUTN capacitance of the tap cell at 3 GHz
.param vbb_start = 1.15
.param load_drop = 0.039
.csparam vdd_v = {vdd}
.csparam vdig_v = {vdig}
.csparam vbb_start_v = {vbb_start}
.csparam load_drop_v = {load_drop}

* supplies and bias, IBIAS as from the bias tree
VCC vcc 0 {vdd}
VDIG vdig 0 {vdig}
IBIAS vcc ibias DC 100u

* VBB through the bias tree's estimated output resistance
VVBB vbb_source 0 DC {vbb_start}
RVBB vbb_source vbb 200

* base line seen from the tap, 50 ohm at the VBB level
VIN base_source 0 DC {vbb_start} AC 1
RIN base_source base 50

* collector line, two 50 ohm directions on each side
VCOLP outp_source 0 DC {vdd - 0.30 + load_drop} AC 0
VCOLN outn_source 0 DC {vdd - 0.30 + load_drop} AC 0
RLOADP outp_source outp 25
RLOADN outn_source outn 25

* code pins from the weight bank
VSIGN sign_source 0 DC 0
RSIGN sign_source sign 1k
CSIGN sign 0 20f
VMAG3 mag3_source 0 DC 0
RMAG3 mag3_source mag3 1k
CMAG3 mag3 0 20f
VMAG2 mag2_source 0 DC 0
RMAG2 mag2_source mag2 1k
CMAG2 mag2 0 20f
VMAG1 mag1_source 0 DC 0
RMAG1 mag1_source mag1 1k
CMAG1 mag1 0 20f
VMAG0 mag0_source 0 DC 0
RMAG0 mag0_source mag0 1k
CMAG0 mag0 0 20f

xdut base outp outn vbb ibias sign mag3 mag2 mag1 mag0 vdig 0 tap_cell

.option method=gear reltol=1e-4
.save v(base) v(base_source) v(outp) v(outn) v(outp_source) v(outn_source) v(vbb) v(xdut.ep)

.control
set num_threads=1

* keep loop state in the const plot, since every analysis is destroyed
setplot const
let omega = 2 * pi * 3e9
let c_target_ff = 450
let ve_target = 0.35
let vcol_target = vdd_v - 0.30
let vbb_set = vbb_start_v
let vcol_set = vcol_target + load_drop_v
let pass = 0
let c_base_ff = 0
let c_outp_ff = 0
let c_outn_ff = 0

* set VBB for a 0.35 V emitter at full scale, and the collectors to VCC - 0.30 V
alter VMAG3 dc = $&vdig_v
alter VMAG2 dc = $&vdig_v
alter VMAG1 dc = $&vdig_v
alter VMAG0 dc = $&vdig_v
while pass < 6
  alter VVBB dc = $&vbb_set
  alter VIN dc = $&vbb_set
  alter VCOLP dc = $&vcol_set
  alter VCOLN dc = $&vcol_set
  destroy all
  op
  let const.vbb_set = vbb_set + ve_target - v(xdut.ep)
  let const.vcol_set = vcol_set + vcol_target - v(outp)
  let const.pass = pass + 1
end
alter VVBB dc = $&vbb_set
alter VIN dc = $&vbb_set
alter VCOLP dc = $&vcol_set
alter VCOLN dc = $&vcol_set
destroy all
op
let ve_found = v(xdut.ep)
if abs(ve_found - ve_target) > 1e-3
  echo "tap_cell: VBB search left the emitter at $&ve_found V"
  quit 1
end
let vbb_v = v(vbb)
echo "vbb_v = $&vbb_v"

* measure at code 0, where the two halves of every bit split between the pairs
alter VMAG3 dc = 0
alter VMAG2 dc = 0
alter VMAG1 dc = 0
alter VMAG0 dc = 0

* drive one port at a time; the others stay at their bias
destroy all
ac lin 1 3e9 3e9
let admittance = (v(base_source) - v(base)) / (50 * v(base))
let const.c_base_ff = imag(admittance) / const.omega * 1e15
alter VIN acmag = 0
alter VCOLP acmag = 1
destroy all
ac lin 1 3e9 3e9
let admittance = (v(outp_source) - v(outp)) / (25 * v(outp))
let const.c_outp_ff = imag(admittance) / const.omega * 1e15
alter VCOLP acmag = 0
alter VCOLN acmag = 1
destroy all
ac lin 1 3e9 3e9
let admittance = (v(outn_source) - v(outn)) / (25 * v(outn))
let const.c_outn_ff = imag(admittance) / const.omega * 1e15

* largest difference from the section capacitance, in percent
destroy all
setplot const
let error_base = abs(c_base_ff - c_target_ff)
let error_outp = abs(c_outp_ff - c_target_ff)
let error_outn = abs(c_outn_ff - c_target_ff)
let c_port_error_pct = max(error_base, max(error_outp, error_outn)) / c_target_ff * 100
echo "c_base_ff = $&c_base_ff"
echo "c_outp_ff = $&c_outp_ff"
echo "c_outn_ff = $&c_outn_ff"
echo "c_port_error_pct = $&c_port_error_pct"
.endc
.end
