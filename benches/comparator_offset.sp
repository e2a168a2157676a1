comparator offset and decision time
* ==============================================================================
* comparator_offset.sp   comparator input offset and decision time
* ==============================================================================

* ------------------------------------------------------------------------------
* Device and load
* ------------------------------------------------------------------------------
xdut    inp   inn   clk   en    dout  vdd   vss   comparator
xload   dout  vss   cparasitic C=10f

vvdd    vdd   0     {vdd}
vvss    vss   0     0
ven     en    0     {vdd}
vclk    clk   0     pulse({vdd} 0 1n 50p 50p 2.45n 5n)

* ------------------------------------------------------------------------------
* Summing-node sources, 150 ohm at 0.12 V
* ------------------------------------------------------------------------------
vinp    srcp  0     dc 0.12
vinn    srcn  0     dc 0.12
vstepp  stp   srcp  dc 0
vstepn  stn   srcn  dc 0
rsp     stp   inp   150
rsn     stn   inn   150

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(dout) v(clk) v(vdd)

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------
* Each trial holds its input for two cycles and reads DOUT late in the
* second. The first evaluation after the operating point is skipped because
* it can differ from clocked operation by more than 1 mV.
let low      = -8m
let high     = 8m
let trial    = 0
let decision = 0
let ok       = 1

* bracket check, then bisection
let vd = low
repeat 14
  if trial = 1
    let vd = high
  end
  if trial gt 1
    let vd = (low + high) / 2
  end
  let vp = 0.12 + vd / 2
  let vn = 0.12 - vd / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 10p 8.4n
  let last     = length(v(dout)) - 1
  let decision = v(dout)[last] gt v(vdd)[last] / 2
  if trial = 0
    if decision = 1
      let ok = 0
    end
  end
  if trial = 1
    if decision = 0
      let ok = 0
    end
  end
  if trial gt 1
    if decision = 1
      let high = vd
    else
      let low = vd
    end
  end
  let trial = trial + 1
  destroy all
end

if ok = 0
  echo "error: no decision change within +-8 mV"
  quit 1
end
let offset = (low + high) / 2

* ------------------------------------------------------------------------------
* Decision time at 0.5 mV overdrive, 200 MHz clock
* ------------------------------------------------------------------------------
* Cycles evaluate from 1, 6 and 11 ns at offset -2, +0.5 and -0.5 mV. The
* input steps soon after each decision to leave the gate nodes time to settle.
let vp = 0.12 + offset / 2
let vn = 0.12 - offset / 2
alter vinp dc = $&vp
alter vinn dc = $&vn
alter @vstepp[pwl] = [ 0 -1m 2n -1m 2.1n 0.25m 7n 0.25m 7.1n -0.25m ]
alter @vstepn[pwl] = [ 0 1m 2n 1m 2.1n -0.25m 7n -0.25m 7.1n 0.25m ]
tran 5p 14n
let vhalf = v(vdd)[0] / 2
meas tran low_before find v(dout) at=5.9n
meas tran t_rise trig v(clk) val=vhalf fall=2 targ v(dout) val=vhalf rise=1 td=6n
meas tran t_fall trig v(clk) val=vhalf fall=3 targ v(dout) val=vhalf fall=1 td=11n
if low_before gt vhalf
  echo "error: DOUT high after the negative cycle"
  quit 1
end
let decision_s = t_rise
if t_fall gt t_rise
  let decision_s = t_fall
end

let offset_mv     = offset * 1e3
let offset_abs_mv = abs(offset_mv)
let decision_ns   = decision_s * 1e9
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "decision_ns = $&decision_ns"
.endc

.end
