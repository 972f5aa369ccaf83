hb_line_caps: B, P and N capacitance of one odd node of the hb line, 10 to 20 GHz

* lines at their DC levels, each port through 50 ohm
VB b_source 0 DC 1.35 AC 1
RB b_source b 50
VP p_source 0 DC {vdd - 0.30} AC 0
RP p_source p 50
VN n_source 0 DC {vdd - 0.30} AC 0
RN n_source n 50

xdut b p n 0 hb_line_caps

.control
set num_threads=1
setplot const
let error_max = 0

* drive one port at a time; the others stay at AC ground through 50 ohm
foreach index 0 1 2
  alter VB acmag = 0
  alter VP acmag = 0
  alter VN acmag = 0
  if $index = 0
    set port = b
    alter VB acmag = 1
  end
  if $index = 1
    set port = p
    alter VP acmag = 1
  end
  if $index = 2
    set port = n
    alter VN acmag = 1
  end
  echo "hb_line_caps: $port"
  destroy all
  ac lin 3 10e9 20e9
  let c_port = imag((v({$port}_source) - v($port)) / (50 * v($port))) / (2 * pi * real(frequency)) * 1e15
  let point = 0
  foreach ghz 10 15 20
    let c_value = c_port[point]
    echo "c_{$port}_{$ghz}ghz_ff = $&c_value"
    let const.error_max = max(const.error_max, abs(c_value - 115))
    let point = point + 1
  end
end

* largest distance from the 115 fF section capacitance
destroy all
setplot const
let c_port_error_pct = 100 * error_max / 115
echo "c_port_error_pct = $&c_port_error_pct"
.endc
.end
