* testmode_dc  core and test-pin outputs at every code and +-300 mV, in normal and test mode
.include core_harness.spice
* The trim code that the testmode transient ended on, with the half step in
* SA as after TRIM_DONE. This line must follow the harness, because the last
* definition of a parameter wins.
.param trim={found_trim} th=1
.save v(sump) v(sumn) v(tp) v(tn) v(w0s) v(w1s) v(w2s) v(w3s) v(w4s) v(w5s)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Both modes, clock stopped as in the tester procedure
* ----------------------------------------------------------------------------
* In test mode the tap requests the comparator, so its isolation switches
* join the node as in the whole IP. Weights step in Gray order (inl bench).
let supply = @vsupply[dc]
alter vgray dc = 1
foreach mode 0 1
  let level = $mode * supply
  alter vtesten dc = $&level
  alter vcmpreq dc = $&level
  foreach volts 0.3 -0.3
    alter vdiff dc = $volts
    dc vweight -31 31 1
    let vout = v(sump) - v(sumn)
    let vtest = v(tp) - v(tn)
    let magnitude = v(w0s) + 2 * v(w1s) + 4 * v(w2s) + 8 * v(w3s) + 16 * v(w4s)
    let codes = floor(magnitude / supply + 0.5) * (1 - 2 * floor(v(w5s) / supply + 0.5))
    let index = 0
    while index lt length(vout)
      let code = codes[index]
      let output = vout[index]
      let pins = vtest[index]
      echo "point $mode $volts $&code $&output $&pins" >> testmode_points.txt
      let index = index + 1
    end
  end
end
.endc
.end
