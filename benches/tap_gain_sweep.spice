* Tap gain sweep shared by the tap gain benches

* Each bench sets ibias_tap (IBIAS), collector_drop (collector lines below VCC), load_drop and
* gain_frequency, and places its tap cell as xdut, before it includes this file.
.param vbb_start = 1.35
.csparam vdd_v = {vdd}
.csparam vdig_v = {vdig}
.csparam vbb_start_v = {vbb_start}
.csparam load_drop_v = {load_drop}
.csparam ibias_tap_a = {ibias_tap}
.csparam collector_drop_v = {collector_drop}
.csparam gain_frequency_hz = {gain_frequency}

* supplies and bias
VCC vcc 0 {vdd}
VDIG vdig 0 {vdig}
IBIAS vcc ibias DC {ibias_tap}

* VBB from the bias tree, its mirror outputs idle
IREF vcc iref DC 100u
xbias vcc 0 iref vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vbb vbin vbo bias_tree

* base line seen from the tap, 50 ohm at the VBB level
VIN base_source 0 DC {vbb_start} AC 1
RIN base_source base 50

* collector line, two 50 ohm directions on each side, collector_drop below VCC
VCOLP outp_source 0 DC {vdd - collector_drop + load_drop} AC 0
VCOLN outn_source 0 DC {vdd - collector_drop + load_drop} AC 0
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

.option method=gear reltol=1e-4
.save v(base) v(base_source) v(outp) v(outn) v(outp_source) v(outn_source) v(vbb) v(xdut.ep) v(xdut.en)
+ v(xdut.sink_a0) v(xdut.sink_b0) v(xdut.sink_a1) v(xdut.sink_b1)
+ v(xdut.sink_a2) v(xdut.sink_b2) v(xdut.sink_a3) v(xdut.sink_b3)
+ i(VCOLP) i(VCOLN) i(VDIG)

.control
set num_threads=1

* keep loop state in the const plot, since every analysis is destroyed
setplot const
let omega = 2 * pi * gain_frequency_hz
let vcol_target = vdd_v - collector_drop_v
let vbb_set = vbb_start_v
let vcol_set = vcol_target + load_drop_v
let codes_done = 0
let pass = 0
let itap_max = 0
let itap_min = 1
let idig_max = 0
let ve_min = 10
let ve_max = 0
let vce_max = 0
let vsink_min = 10
let sign_bit = 0
let mag = 0

* set the base line to VBB at full scale, and the collectors to VCC less collector_drop
alter VMAG3 dc = $&vdig_v
alter VMAG2 dc = $&vdig_v
alter VMAG1 dc = $&vdig_v
alter VMAG0 dc = $&vdig_v
while pass < 6
  alter VIN dc = $&vbb_set
  alter VCOLP dc = $&vcol_set
  alter VCOLN dc = $&vcol_set
  destroy all
  op
  let const.vbb_set = v(vbb)
  let const.vcol_set = vcol_set + vcol_target - v(outp)
  let const.pass = pass + 1
end
alter VIN dc = $&vbb_set
alter VCOLP dc = $&vcol_set
alter VCOLN dc = $&vcol_set
destroy all
op
let base_error = v(base) - v(vbb)
if abs(base_error) > 1e-3
  echo "tap gain: the base line sits $&base_error V off VBB"
  quit 1
end
let vbb_v = v(vbb)
let vbe_full_scale_v = v(vbb) - v(xdut.ep)
echo "vbb_v = $&vbb_v"
echo "vbe_full_scale_v = $&vbe_full_scale_v"
let gain_frequency_ghz = gain_frequency_hz / 1e9
echo "gain_frequency_ghz = $&gain_frequency_ghz"

* step every code
while sign_bit < 2
  let level = vdig_v * sign_bit
  alter VSIGN dc = $&level
  let const.mag = 0
  while mag < 16
    let level = vdig_v * floor(mag / 8)
    alter VMAG3 dc = $&level
    let level = vdig_v * (floor(mag / 4) - 2 * floor(mag / 8))
    alter VMAG2 dc = $&level
    let level = vdig_v * (floor(mag / 2) - 2 * floor(mag / 4))
    alter VMAG1 dc = $&level
    let level = vdig_v * (mag - 2 * floor(mag / 2))
    alter VMAG0 dc = $&level

    * operating point
    destroy all
    op
    let itap = -i(VCOLP) - i(VCOLN)
    let idig = -i(VDIG)
    let vep = v(xdut.ep)
    let ven = v(xdut.en)
    let vce_code = max(max(v(outp) - vep, v(outn) - vep), max(v(outn) - ven, v(outp) - ven))
    let const.itap_max = max(itap_max, itap)
    let const.itap_min = min(itap_min, itap)
    let const.idig_max = max(idig_max, idig)
    let const.ve_min = min(ve_min, min(vep, ven))
    let const.ve_max = max(ve_max, max(vep, ven))
    let const.vce_max = max(vce_max, vce_code)
    if mag = 0
      if sign_bit = 0
        echo "ve_zero_v = $&vep"
      end
    end
    let vsink_a = min(min(v(xdut.sink_a0), v(xdut.sink_a1)), min(v(xdut.sink_a2), v(xdut.sink_a3)))
    let vsink_b = min(min(v(xdut.sink_b0), v(xdut.sink_b1)), min(v(xdut.sink_b2), v(xdut.sink_b3)))
    let const.vsink_min = min(vsink_min, min(vsink_a, vsink_b))

    * gain at the table frequency
    destroy all
    ac lin 1 $&gain_frequency_hz $&gain_frequency_hz
    let gain = (v(outp) - v(outn)) / v(base)
    let gain_re = real(gain)
    let gain_im = imag(gain)
    set code = "$&mag"
    if sign_bit = 0
      echo "gain_p{$code} = $&gain_re"
      echo "gain_p{$code}_im = $&gain_im"
    else
      echo "gain_n{$code} = $&gain_re"
      echo "gain_n{$code}_im = $&gain_im"
    end

    * node capacitance with padding, code 0
    if mag = 0
      if sign_bit = 0
        let admittance = (v(base_source) - v(base)) / (50 * v(base))
        let c_base_ff = imag(admittance) / omega * 1e15
        echo "c_base_ff = $&c_base_ff"
        alter VIN acmag = 0
        alter VCOLP acmag = 1
        destroy all
        ac lin 1 $&gain_frequency_hz $&gain_frequency_hz
        let admittance = (v(outp_source) - v(outp)) / (25 * v(outp))
        let c_outp_ff = imag(admittance) / omega * 1e15
        echo "c_outp_ff = $&c_outp_ff"
        alter VCOLP acmag = 0
        alter VCOLN acmag = 1
        destroy all
        ac lin 1 $&gain_frequency_hz $&gain_frequency_hz
        let admittance = (v(outn_source) - v(outn)) / (25 * v(outn))
        let c_outn_ff = imag(admittance) / omega * 1e15
        echo "c_outn_ff = $&c_outn_ff"
        alter VCOLN acmag = 0
        alter VIN acmag = 1
      end
    end
    let const.codes_done = codes_done + 1
    let const.mag = mag + 1
  end
  let const.sign_bit = sign_bit + 1
end

* code-independent figures
destroy all
setplot const
if codes_done < 32
  echo "tap gain: only $&codes_done of 32 codes ran"
  quit 1
end
let itap_ma = itap_max * 1e3
let itap_spread_ua = (itap_max - itap_min) * 1e6
let ve_v = ve_min
let ve_max_v = ve_max
let vce_max_v = vce_max
let vsink_min_v = vsink_min
let power_mw = (vdd_v * (itap_max + ibias_tap_a) + vdig_v * idig_max) * 1e3
echo "itap_ma = $&itap_ma"
echo "itap_spread_ua = $&itap_spread_ua"
echo "ve_v = $&ve_v"
echo "ve_max_v = $&ve_max_v"
echo "vce_max_v = $&vce_max_v"
echo "vsink_min_v = $&vsink_min_v"
echo "power_mw = $&power_mw"
.endc
