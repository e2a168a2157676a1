comparator offset, decision time and isolated input capacitance
* ==============================================================================
* comparator_offset.sp   comparator offset, decision time and input load
* ==============================================================================

* ------------------------------------------------------------------------------
* Device and load
* ------------------------------------------------------------------------------
xdut    inp   inn   clk   en    dout  vdd   vss   comparator
xload   dout  vss   cparasitic C=10f

vvdd    vdd   0     {vdd}
vvss    vss   0     0
ven     en    0     {vdd}
vclk    clk   0     pulse({vdd} 0 4n 50p 50p 4.95n 10n)

* ------------------------------------------------------------------------------
* Summing-node sources, 150 ohm each
* ------------------------------------------------------------------------------
vinp    srcp  0     dc 0.09 ac 1
vinn    srcn  0     dc 0.09
vstepp  stp   srcp  dc 0
vstepn  stn   srcn  dc 0
rsp     stp   inp   150
rsn     stn   inn   150

.option method=gear reltol=1e-4

.control
set num_threads=1

* trim and test-mode common modes
let common    = vector(2)
let common[0] = 0.09
let common[1] = 0.25

let decision  = vector(2)
let index     = 0
let ok        = 1
let low       = 0
let high      = 0
let trial     = 0
let vd        = 0
let above     = 0
let offset    = 0

repeat 2
  let vcm = common[index]

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------
* Each trial holds its input for two cycles at 100 MHz and reads DOUT in the
* second reset phase. The first evaluation after the operating point is
* skipped because it can differ from clocked operation by more than 1 mV.
  save v(dout) v(vdd)
  let low   = -8m
  let high  = 8m
  let trial = 0
  repeat 14
    if trial = 0
      let vd = low
    end
    if trial = 1
      let vd = high
    end
    if trial gt 1
      let vd = (low + high) / 2
    end
    let vp = vcm + vd / 2
    let vn = vcm - vd / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 50p 23.5n 0 200p
    let last  = length(v(dout)) - 1
    let above = v(dout)[last] gt v(vdd)[last] / 2
    if trial = 0
      if above = 1
        let ok = 0
      end
    end
    if trial = 1
      if above = 0
        let ok = 0
      end
    end
    if trial gt 1
      if above = 1
        let high = vd
      else
        let low = vd
      end
    end
    let trial = trial + 1
    destroy all
  end

  if ok = 0
    echo "error: no decision change within +-8 mV at $&vcm V"
    quit 1
  end
  let offset     = (low + high) / 2
  let offset_mv  = offset * 1e3
  let offset_abs = abs(offset_mv)
  if index = 0
    echo "offset_trim_mv = $&offset_mv"
    echo "offset_trim_abs_mv = $&offset_abs"
  else
    echo "offset_test_mv = $&offset_mv"
    echo "offset_test_abs_mv = $&offset_abs"
  end

* ------------------------------------------------------------------------------
* Decision time at 0.5 mV overdrive
* ------------------------------------------------------------------------------
* Cycles evaluate from 4, 14 and 24 ns at -2, +0.5 and -0.5 mV from the
* offset, so each small decision follows an opposite one and a flip by
* kickback fails the bench. Inputs step in the reset phase.
  let vp = vcm + offset / 2
  let vn = vcm - offset / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  alter @vstepp[pwl] = [ 0 -1m 10n -1m 10.1n 0.25m 20n 0.25m 20.1n -0.25m ]
  alter @vstepn[pwl] = [ 0 1m 10n 1m 10.1n -0.25m 20n -0.25m 20.1n 0.25m ]
  save v(dout) v(clk) v(vdd)
  tran 10p 33n 0 20p
  let vhalf = v(vdd)[0] / 2
  meas tran dout_first find v(dout) at=13.9n
  meas tran dout_second find v(dout) at=23.9n
  meas tran dout_third find v(dout) at=32.9n
  if dout_first gt vhalf
    echo "error: DOUT high after the -2 mV cycle at $&vcm V"
    quit 1
  end
  if dout_second lt vhalf
    echo "error: DOUT low after the +0.5 mV cycle at $&vcm V"
    quit 1
  end
  if dout_third gt vhalf
    echo "error: DOUT high after the -0.5 mV cycle at $&vcm V"
    quit 1
  end
  meas tran t_rise trig v(clk) val=vhalf fall=2 targ v(dout) val=vhalf rise=1 td=13n
  meas tran t_fall trig v(clk) val=vhalf fall=3 targ v(dout) val=vhalf fall=1 td=23n
  let slowest = t_rise
  if t_fall gt t_rise
    let slowest = t_fall
  end
  let decision[index] = slowest * 1e9
  let decision_now = slowest * 1e9
  if index = 0
    echo "decision_trim_ns = $&decision_now"
  else
    echo "decision_test_ns = $&decision_now"
  end
  alter @vstepp[pwl] = [ 0 0 1n 0 ]
  alter @vstepn[pwl] = [ 0 0 1n 0 ]
  destroy all
  let index = index + 1
end

let decision_ns = decision[0]
if decision[1] gt decision_ns
  let decision_ns = decision[1]
end
echo "decision_ns = $&decision_ns"

* ------------------------------------------------------------------------------
* Input capacitance, enabled and isolated
* ------------------------------------------------------------------------------
* INP sits at the trim common mode with CLK high. The 150 ohm source is taken
* out of the impedance before the capacitance is read, and the cell's own
* wire estimate on INP stays in.
alter vinp dc = 0.09
alter vinn dc = 0.09
save all
ac lin 1 100meg 100meg
let zin = -v(srcp) / i(vinp) - 150
let cin = -1 / (2 * pi * 1e8 * imag(zin))
let enabled_cap_ff = real(cin) * 1e15
echo "enabled_cap_ff = $&enabled_cap_ff"
destroy all

alter ven dc = 0
ac lin 1 100meg 100meg
let zin = -v(srcp) / i(vinp) - 150
let cin = -1 / (2 * pi * 1e8 * imag(zin))
let isolated_cap_ff = real(cin) * 1e15
echo "isolated_cap_ff = $&isolated_cap_ff"
.endc

.end
