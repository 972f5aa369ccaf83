stability16: mu to 20 GHz and ring-down of the 16-tap delay line, Range A16, Range B16 and full-scale codes

.include $ROOT/spice/inductor.spice
.include $ROOT/spice/tap_interval.spice
.include $ROOT/spice/ddl16_core.spice
.include $ROOT/spice/ddl16.spice
.include $ROOT/benches/weights_range_a16.spice
.include $ROOT/benches/weights_range_b16.spice
.include $ROOT/benches/codes_full_scale16.spice

* supplies
vcc vcc 0 {vdd}
vdig vdig 0 {vdig}

* weights_range_a16, ports 1 and 2
ia_ref vcc a_iref 100u
xa_dut vcc 0 vdig a_rfin a_rfout a_iref a_sign0 a_sign1 a_sign2 a_sign3 a_sign4 a_sign5 a_sign6 a_sign7 a_sign8
+ a_sign9 a_sign10 a_sign11 a_sign12 a_sign13 a_sign14 a_sign15 a_mag0 a_mag1 a_mag2 a_mag3 a_mag4 a_mag5 a_mag6
+ a_mag7 a_mag8 a_mag9 a_mag10 a_mag11 a_mag12 a_mag13 a_mag14 a_mag15 a_mag16 a_mag17 a_mag18 a_mag19 a_mag20
+ a_mag21 a_mag22 a_mag23 a_mag24 a_mag25 a_mag26 a_mag27 a_mag28 a_mag29 a_mag30 a_mag31 a_mag32 a_mag33 a_mag34
+ a_mag35 a_mag36 a_mag37 a_mag38 a_mag39 a_mag40 a_mag41 a_mag42 a_mag43 a_mag44 a_mag45 a_mag46 a_mag47 a_mag48
+ a_mag49 a_mag50 a_mag51 a_mag52 a_mag53 a_mag54 a_mag55 a_mag56 a_mag57 a_mag58 a_mag59 a_mag60 a_mag61 a_mag62
+ a_mag63 ddl16
xa_codes vdig 0 a_sign0 a_sign1 a_sign2 a_sign3 a_sign4 a_sign5 a_sign6 a_sign7 a_sign8 a_sign9 a_sign10 a_sign11
+ a_sign12 a_sign13 a_sign14 a_sign15 a_mag0 a_mag1 a_mag2 a_mag3 a_mag4 a_mag5 a_mag6 a_mag7 a_mag8 a_mag9 a_mag10
+ a_mag11 a_mag12 a_mag13 a_mag14 a_mag15 a_mag16 a_mag17 a_mag18 a_mag19 a_mag20 a_mag21 a_mag22 a_mag23 a_mag24
+ a_mag25 a_mag26 a_mag27 a_mag28 a_mag29 a_mag30 a_mag31 a_mag32 a_mag33 a_mag34 a_mag35 a_mag36 a_mag37 a_mag38
+ a_mag39 a_mag40 a_mag41 a_mag42 a_mag43 a_mag44 a_mag45 a_mag46 a_mag47 a_mag48 a_mag49 a_mag50 a_mag51 a_mag52
+ a_mag53 a_mag54 a_mag55 a_mag56 a_mag57 a_mag58 a_mag59 a_mag60 a_mag61 a_mag62 a_mag63 weights_range_a16
ca_in a_src a_rfin 1n
ca_out a_rfout a_load 1n
va_port1 a_src 0 dc 0 ac 1 pulse(0 0.2 0.1n 20p 20p 1p 100n) portnum 1 z0 50
va_port2 a_load 0 dc 0 ac 0 portnum 2 z0 50

* weights_range_b16, ports 3 and 4
ib_ref vcc b_iref 100u
xb_dut vcc 0 vdig b_rfin b_rfout b_iref b_sign0 b_sign1 b_sign2 b_sign3 b_sign4 b_sign5 b_sign6 b_sign7 b_sign8
+ b_sign9 b_sign10 b_sign11 b_sign12 b_sign13 b_sign14 b_sign15 b_mag0 b_mag1 b_mag2 b_mag3 b_mag4 b_mag5 b_mag6
+ b_mag7 b_mag8 b_mag9 b_mag10 b_mag11 b_mag12 b_mag13 b_mag14 b_mag15 b_mag16 b_mag17 b_mag18 b_mag19 b_mag20
+ b_mag21 b_mag22 b_mag23 b_mag24 b_mag25 b_mag26 b_mag27 b_mag28 b_mag29 b_mag30 b_mag31 b_mag32 b_mag33 b_mag34
+ b_mag35 b_mag36 b_mag37 b_mag38 b_mag39 b_mag40 b_mag41 b_mag42 b_mag43 b_mag44 b_mag45 b_mag46 b_mag47 b_mag48
+ b_mag49 b_mag50 b_mag51 b_mag52 b_mag53 b_mag54 b_mag55 b_mag56 b_mag57 b_mag58 b_mag59 b_mag60 b_mag61 b_mag62
+ b_mag63 ddl16
xb_codes vdig 0 b_sign0 b_sign1 b_sign2 b_sign3 b_sign4 b_sign5 b_sign6 b_sign7 b_sign8 b_sign9 b_sign10 b_sign11
+ b_sign12 b_sign13 b_sign14 b_sign15 b_mag0 b_mag1 b_mag2 b_mag3 b_mag4 b_mag5 b_mag6 b_mag7 b_mag8 b_mag9 b_mag10
+ b_mag11 b_mag12 b_mag13 b_mag14 b_mag15 b_mag16 b_mag17 b_mag18 b_mag19 b_mag20 b_mag21 b_mag22 b_mag23 b_mag24
+ b_mag25 b_mag26 b_mag27 b_mag28 b_mag29 b_mag30 b_mag31 b_mag32 b_mag33 b_mag34 b_mag35 b_mag36 b_mag37 b_mag38
+ b_mag39 b_mag40 b_mag41 b_mag42 b_mag43 b_mag44 b_mag45 b_mag46 b_mag47 b_mag48 b_mag49 b_mag50 b_mag51 b_mag52
+ b_mag53 b_mag54 b_mag55 b_mag56 b_mag57 b_mag58 b_mag59 b_mag60 b_mag61 b_mag62 b_mag63 weights_range_b16
cb_in b_src b_rfin 1n
cb_out b_rfout b_load 1n
vb_port1 b_src 0 dc 0 ac 1 pulse(0 0.2 0.1n 20p 20p 1p 100n) portnum 3 z0 50
vb_port2 b_load 0 dc 0 ac 0 portnum 4 z0 50

* codes_full_scale16, ports 5 and 6
if_ref vcc f_iref 100u
xf_dut vcc 0 vdig f_rfin f_rfout f_iref f_sign0 f_sign1 f_sign2 f_sign3 f_sign4 f_sign5 f_sign6 f_sign7 f_sign8
+ f_sign9 f_sign10 f_sign11 f_sign12 f_sign13 f_sign14 f_sign15 f_mag0 f_mag1 f_mag2 f_mag3 f_mag4 f_mag5 f_mag6
+ f_mag7 f_mag8 f_mag9 f_mag10 f_mag11 f_mag12 f_mag13 f_mag14 f_mag15 f_mag16 f_mag17 f_mag18 f_mag19 f_mag20
+ f_mag21 f_mag22 f_mag23 f_mag24 f_mag25 f_mag26 f_mag27 f_mag28 f_mag29 f_mag30 f_mag31 f_mag32 f_mag33 f_mag34
+ f_mag35 f_mag36 f_mag37 f_mag38 f_mag39 f_mag40 f_mag41 f_mag42 f_mag43 f_mag44 f_mag45 f_mag46 f_mag47 f_mag48
+ f_mag49 f_mag50 f_mag51 f_mag52 f_mag53 f_mag54 f_mag55 f_mag56 f_mag57 f_mag58 f_mag59 f_mag60 f_mag61 f_mag62
+ f_mag63 ddl16
xf_codes vdig 0 f_sign0 f_sign1 f_sign2 f_sign3 f_sign4 f_sign5 f_sign6 f_sign7 f_sign8 f_sign9 f_sign10 f_sign11
+ f_sign12 f_sign13 f_sign14 f_sign15 f_mag0 f_mag1 f_mag2 f_mag3 f_mag4 f_mag5 f_mag6 f_mag7 f_mag8 f_mag9 f_mag10
+ f_mag11 f_mag12 f_mag13 f_mag14 f_mag15 f_mag16 f_mag17 f_mag18 f_mag19 f_mag20 f_mag21 f_mag22 f_mag23 f_mag24
+ f_mag25 f_mag26 f_mag27 f_mag28 f_mag29 f_mag30 f_mag31 f_mag32 f_mag33 f_mag34 f_mag35 f_mag36 f_mag37 f_mag38
+ f_mag39 f_mag40 f_mag41 f_mag42 f_mag43 f_mag44 f_mag45 f_mag46 f_mag47 f_mag48 f_mag49 f_mag50 f_mag51 f_mag52
+ f_mag53 f_mag54 f_mag55 f_mag56 f_mag57 f_mag58 f_mag59 f_mag60 f_mag61 f_mag62 f_mag63 codes_full_scale16
cf_in f_src f_rfin 1n
cf_out f_rfout f_load 1n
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
* The window runs to 8 ns, two round trips of the 32-section lines after the response has passed.
* trapezoidal steps: gear's numerical damping made the ring-down read 4 dB better at typical (-18.4 against -14.4 dB)
option method=trap reltol=1e-3
save v(a_load) v(b_load) v(f_load)
tran 4p 8n 0 4p
linearize v(a_load) v(b_load) v(f_load)
let early = (time ge 1e-9) * (time lt 2e-9)
let late = (time ge 7e-9) * (time lt 8e-9)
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
