cutoff_mode: decay of the base line's mode near cut-off, Range A, Range B and full-scale codes

.include $ROOT/benches/code_sets.spice

* 50 ohm terminations of the ports
ra_source a_src 0 50
ra_load a_load 0 50
rb_source b_src 0 50
rb_load b_load 0 50
rf_source f_src 0 50
rf_load f_load 0 50

* AC current into node 8 of each base line, in the middle, where the mode near cut-off has its largest swing;
* the ports only terminate the line, because at the ports the mode hides behind the line's own response
ia_probe 0 xa_dut.xcore.xint4.b dc 0 ac 1m
ib_probe 0 xb_dut.xcore.xint4.b dc 0 ac 1m
if_probe 0 xf_dut.xcore.xint4.b dc 0 ac 1m

* straight to gmin stepping, as the line sweep does
.option noopiter

.control
set num_threads=1
set probe_a = xa_dut.xcore.xint4.b
set probe_b = xb_dut.xcore.xint4.b
set probe_f = xf_dut.xcore.xint4.b
.include $ROOT/benches/peak_decay.spice
.endc
.end
