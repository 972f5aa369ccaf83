* Decay of the strongest response near the lines' cut-off

.control
set num_threads=1
save a_load b_load f_load

* one sweep, since every ac analysis solves the whole line's operating point again
* 2 MHz steps resolve a pole down to about 1 MHz from the axis, 70 times closer than the limit
ac lin 1001 13.5e9 15.5e9

* S21 of each set, its peak, and the group delay there: a pole at sigma from the axis gives 1/sigma at its peak,
* and one in the right half plane gives a negative delay
let decay_worst = 1e9
let measured = 0
let set = 0
while set < 3
  unlet response gain_db delay_ns at_peak peak_db peak_ghz peak_delay_ns decay
  if set = 0
    let response = 2*v(a_load)
  end
  if set = 1
    let response = 2*v(b_load)
  end
  if set = 2
    let response = 2*v(f_load)
  end
  let gain_db = db(response)
  let delay_ns = -deriv(cph(response))/(2*pi)*1e9
  let at_peak = gain_db ge vecmax(gain_db)
  let peak_db = vecmax(gain_db)
  let peak_ghz = mean(real(frequency)*at_peak)/mean(at_peak)/1e9
  let peak_delay_ns = mean(delay_ns*at_peak)/mean(at_peak)
  let decay = 20*log10(exp(1))/peak_delay_ns
  echo "code set $&set: S21 peak $&peak_db dB at $&peak_ghz GHz, group delay $&peak_delay_ns ns, decay $&decay dB/ns"
  let decay_worst = min(decay_worst, decay)
  let measured = measured + length(decay)
  let set = set + 1
end

* a set whose node is missing leaves its vectors undefined, and then no figure is printed
if measured = 3
  echo "decay_db_per_ns = $&decay_worst"
else
  echo "peak decay: $&measured of 3 code sets measured"
end
.endc
