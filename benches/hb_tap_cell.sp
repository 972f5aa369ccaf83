hb_tap_cell: node capacitance, tail current and headroom of the hb tap cell
.param load_drop = 0.039
.csparam vdd_v = {vdd}
.csparam vdig_v = {vdig}
.csparam load_drop_v = {load_drop}

* supplies and bias
VCC vcc 0 {vdd}
VDIG vdig 0 {vdig}
IBIAS vcc ibias DC 100u
VGND vss 0 DC 0

* VBB from the bias tree, its mirror outputs idle
IREF vcc iref DC 100u
xbias vcc 0 iref vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vbb vbin vbo bias_tree

* base line seen from the tap, 50 ohm at the VBB level
VIN base_source 0 DC 1.35 AC 1
RIN base_source base 50

* collector line, two 50 ohm directions on each side, 0.30 V below VCC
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

xdut base outp outn vbb ibias sign mag3 mag2 mag1 mag0 vdig vss hb_tap_cell

.option method=gear reltol=1e-4
.save v(base) v(base_source) v(outp) v(outn) v(outp_source) v(outn_source) v(vbb) v(xdut.ep) v(xdut.en)
+ i(VCOLP) i(VCOLN) i(VGND) i(VDIG)

.control
set num_threads=1

* keep loop state in the const plot, since every analysis is destroyed
setplot const
let c_target_ff = 115
let vcol_target = vdd_v - 0.30
let vbb_set = 1.35
let vcol_set = vcol_target + load_drop_v
let pass = 0
let code = 0
let vcb_min = 10
let vce_max = 0
let c_error_max = 0
let c_base_devices_min = 1000
let c_base_devices_max = 0
let cw_base = 0
let g_base_min = 1
let g_out_min = 1

* set the base line to VBB and the collectors to VCC - 0.30 V at full scale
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
  echo "hb_tap_cell: the base line sits $&base_error V off VBB"
  quit 1
end
let vbb_v = v(vbb)
echo "vbb_v = $&vbb_v"

* full scale first, then code 0
while code < 2
  if code = 0
    set code_name = full
  else
    set code_name = zero
    alter VMAG3 dc = 0
    alter VMAG2 dc = 0
    alter VMAG1 dc = 0
    alter VMAG0 dc = 0
  end
  echo "hb_tap_cell: $code_name code"

  * currents and headroom
  destroy all
  op
  let icol = -i(VCOLP) - i(VCOLN)

  * tail with bleeds: all that leaves VSS but IBIAS and the logic current
  let itail = i(VGND) - 100e-6 + i(VDIG)
  let icol_ma = icol * 1e3
  let itail_ma = itail * 1e3
  echo "icol_{$code_name}_ma = $&icol_ma"
  echo "itail_{$code_name}_ma = $&itail_ma"
  let vep = v(xdut.ep)
  let ven = v(xdut.en)
  let vcb_code = min(min(v(outp), v(outn)) - v(base), min(v(outp), v(outn)) - v(vbb))
  let vce_code = max(max(v(outp) - vep, v(outn) - vep), max(v(outn) - ven, v(outp) - ven))
  let const.vcb_min = min(vcb_min, vcb_code)
  let const.vce_max = max(vce_max, vce_code)
  echo "ve_{$code_name}_v = $&vep"

  * BASE, then OUTP, then OUTN from 0.5 to 60 GHz in 0.5 GHz steps
  foreach index 0 1 2
    alter VIN acmag = 0
    alter VCOLP acmag = 0
    alter VCOLN acmag = 0
    if $index = 0
      set port = base
      set source_ohm = 50
      alter VIN acmag = 1
    end
    if $index = 1
      set port = outp
      set source_ohm = 25
      alter VCOLP acmag = 1
    end
    if $index = 2
      set port = outn
      set source_ohm = 25
      alter VCOLN acmag = 1
    end
    destroy all
    ac lin 120 0.5e9 60e9
    let admittance = (v({$port}_source) - v($port)) / ($source_ohm * v($port))
    let c_port = imag(admittance) / (2 * pi * real(frequency)) * 1e15
    let g_port_min = minimum(real(admittance)) * 1e3
    echo "g_{$port}_{$code_name}_min_ms = $&g_port_min"
    if $index = 0
      let const.g_base_min = min(const.g_base_min, g_port_min)
    else
      let const.g_out_min = min(const.g_out_min, g_port_min)
    end

    * capacitance at 10, 15 and 20 GHz
    let point = 19
    foreach ghz 10 15 20
      let c_value = c_port[point]
      echo "c_{$port}_{$code_name}_{$ghz}ghz_ff = $&c_value"
      let const.c_error_max = max(const.c_error_max, abs(c_value - const.c_target_ff))
      let point = point + 10
    end
  end
  alter VIN acmag = 1
  alter VCOLN acmag = 0

  * BASE without its padding and wire estimate, at 15 GHz
  * The padding and the wire estimate are switched off by their schematic names, so a drawn cell
  * needs another way to this figure.
  let cw_value = @c.xdut.cwbase[capacitance]
  let const.cw_base = cw_value
  alter @c.xdut.xcpadbase.c1[scale] = 1e-9
  alter @c.xdut.cwbase[capacitance] = 0
  destroy all
  ac lin 1 15e9 15e9
  let c_devices = imag((v(base_source) - v(base)) / (50 * v(base))) / (2 * pi * 15e9) * 1e15
  echo "c_base_devices_{$code_name}_ff = $&c_devices"
  let const.c_base_devices_min = min(c_base_devices_min, c_devices)
  let const.c_base_devices_max = max(c_base_devices_max, c_devices)
  setplot const
  alter @c.xdut.xcpadbase.c1[scale] = 1
  alter @c.xdut.cwbase[capacitance] = $&cw_base

  let const.code = code + 1
end

* code-independent figures
destroy all
setplot const
let vcb_min_v = vcb_min
let vce_max_v = vce_max
let c_port_error_pct = c_error_max / c_target_ff * 100
let c_base_devices_ff = c_base_devices_max
let c_base_code_step_ff = c_base_devices_max - c_base_devices_min
echo "vcb_min_v = $&vcb_min_v"
echo "vce_max_v = $&vce_max_v"
echo "g_base_min_ms = $&g_base_min"
echo "g_out_min_ms = $&g_out_min"
echo "c_base_devices_ff = $&c_base_devices_ff"
echo "c_base_code_step_ff = $&c_base_code_step_ff"
echo "c_port_error_pct = $&c_port_error_pct"
.endc
.end
