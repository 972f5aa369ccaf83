* Parallel tanks at 14.65 GHz for the peak decay measurement

* Each tank is 1 nH and 118 fF with a shunt resistance and a 100 kohm leak, so its impedance's group delay at
* resonance is 2C/G, with G the sum of both conductances.
.subckt tank node rshunt=1e6
ltank node 0 1n
ctank node 0 118f
rtank node 0 {rshunt}
rleak node 0 100k
.ends

xa a_node tank rshunt={rshunt_a}
ia_probe 0 a_node dc 0 ac 1m
xb b_node tank rshunt={rshunt_b}
ib_probe 0 b_node dc 0 ac 1m
xf f_node tank rshunt={rshunt_f}
if_probe 0 f_node dc 0 ac 1m
