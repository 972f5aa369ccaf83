* Parallel tanks at 14.65 GHz for the peak decay measurement

* Each set drives a 1 nH, 118 fF tank through 100 kohm and reads it through 100 kohm into 50 ohm. The tank's
* group delay at resonance is 2C/G, with G the sum of its shunt conductances.
.subckt tank in out rshunt=1e6
rin in node 100k
ltank node 0 1n
ctank node 0 118f
rtank node 0 {rshunt}
rout node out 100k
.ends

va_src a_src 0 dc 0 ac 1
xa a_src a_load tank rshunt={rshunt_a}
ra_load a_load 0 50
vb_src b_src 0 dc 0 ac 1
xb b_src b_load tank rshunt={rshunt_b}
rb_load b_load 0 50
vf_src f_src 0 dc 0 ac 1
xf f_src f_load tank rshunt={rshunt_f}
rf_load f_load 0 50
