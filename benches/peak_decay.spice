* Decay of the strongest response near the lines' cut-off

* The caller sets probe_a, probe_b and probe_f to the nodes that take 1 mA of AC current each.
save $probe_a $probe_b $probe_f

* one sweep, since every ac analysis solves the whole line's operating point again
* 2 MHz steps keep the sign of a pole 1 MHz from the axis and read the delay within 3 % near the limit
ac lin 1001 13.5e9 15.5e9

* driving-point impedance of each probe, its peak, and the group delay there: a pole at sigma from the axis
* gives 1/sigma at its peak, and one in the right half plane gives a negative delay
let decay_worst = 1e9
let measured = 0
let set = 0
foreach probe $probe_a $probe_b $probe_f
  unlet impedance impedance_ohm delay_ns at_peak peak_ohm peak_ghz peak_delay_ns decay
  let impedance = v($probe)/1m
  let impedance_ohm = mag(impedance)
  let delay_ns = -deriv(cph(impedance))/(2*pi)*1e9
  let at_peak = impedance_ohm ge vecmax(impedance_ohm)
  let peak_ohm = vecmax(impedance_ohm)
  let peak_ghz = mean(real(frequency)*at_peak)/mean(at_peak)/1e9
  let peak_delay_ns = mean(delay_ns*at_peak)/mean(at_peak)
  let decay = 20*log10(exp(1))/peak_delay_ns
  echo "code set $&set: impedance peak $&peak_ohm ohm at $&peak_ghz GHz, group delay $&peak_delay_ns ns, decay $&decay dB/ns"
  let decay_worst = min(decay_worst, decay)
  let measured = measured + length(decay)
  let set = set + 1
end

* a probe whose node is missing leaves its vectors undefined, and then no figure is printed
if measured = 3
  echo "decay_db_per_ns = $&decay_worst"
else
  echo "peak decay: $&measured of 3 code sets measured"
end
