stability: mu to 20 GHz and ring-down of the delay line, Range A, Range B and full-scale codes

.include $ROOT/benches/code_sets.spice

* 50 ohm ports, ports 1 and 2 on Range A, 3 and 4 on Range B, 5 and 6 on full scale
va_port1 a_src 0 dc 0 ac 1 pulse(0 0.2 0.1n 20p 20p 1p 100n) portnum 1 z0 50
va_port2 a_load 0 dc 0 ac 0 portnum 2 z0 50
vb_port1 b_src 0 dc 0 ac 1 pulse(0 0.2 0.1n 20p 20p 1p 100n) portnum 3 z0 50
vb_port2 b_load 0 dc 0 ac 0 portnum 4 z0 50
vf_port1 f_src 0 dc 0 ac 1 pulse(0 0.2 0.1n 20p 20p 1p 100n) portnum 5 z0 50
vf_port2 f_load 0 dc 0 ac 0 portnum 6 z0 50

* straight to gmin stepping, as the line sweep does: Newton iteration from zero never converges on the whole line
.option noopiter

.control
set num_threads=1
sp dec 40 10e6 20e9 0

* Rollett's mu of each two-port, smallest over frequency and code set
let mu_min = 1e9
let set = 0
while set < 3
  if set = 0
    let s11 = S_1_1
    let s21 = S_2_1
    let s12 = S_1_2
    let s22 = S_2_2
  end
  if set = 1
    let s11 = S_3_3
    let s21 = S_4_3
    let s12 = S_3_4
    let s22 = S_4_4
  end
  if set = 2
    let s11 = S_5_5
    let s21 = S_6_5
    let s12 = S_5_6
    let s22 = S_6_6
  end
  let delta = s11*s22 - s12*s21
  let s11_conjugate = real(s11) - j(imag(s11))
  let mu = (1 - mag(s11)^2)/(mag(s22 - delta*s11_conjugate) + mag(s12*s21))
  let lowest = vecmin(mu)
  echo "code set $&set: mu minimum $&lowest"
  if lowest lt mu_min
    let mu_min = lowest
  end
  let set = set + 1
end
echo "mu_min = $&mu_min"
destroy all

* ring-down after a 0.2 V, 20 ps kick into each input: terminal mu cannot see a mode inside the lines
* trapezoidal steps: gear's numerical damping made the ring-down read 4 dB better at typical (-18.4 against -14.4 dB)
option method=trap reltol=1e-3
save v(a_load) v(b_load) v(f_load)
tran 4p 6n 0 4p
linearize v(a_load) v(b_load) v(f_load)
let early = (time ge 1e-9) * (time lt 2e-9)
let late = (time ge 5e-9) * (time lt 6e-9)
let decay_a = 10*log10(mean(v(a_load)^2*late)/mean(v(a_load)^2*early))
let decay_b = 10*log10(mean(v(b_load)^2*late)/mean(v(b_load)^2*early))
let decay_f = 10*log10(mean(v(f_load)^2*late)/mean(v(f_load)^2*early))
echo "ring-down, last ns against the second (dB): Range A $&decay_a, Range B $&decay_b, full scale $&decay_f"
let ring_decay = decay_a
if decay_b gt ring_decay
  let ring_decay = decay_b
end
if decay_f gt ring_decay
  let ring_decay = decay_f
end
echo "ring_decay_db = $&ring_decay"
.endc
.end
