comparator offset and decision time
.include build/comparator.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm=0.45
.param vd=0
.param vs=0

* supply
vdd vdd 0 {vdd}

* inputs through the integrator's source resistance
* The step of +-vs around vd comes during reset, so the second decision sees vd + vs.
vinp inps 0 pulse({vcm + vd/2 - vs/2} {vcm + vd/2 + vs/2} 150n 1n 1n 1u 2u)
vinn inns 0 pulse({vcm - vd/2 + vs/2} {vcm - vd/2 - vs/2} 150n 1n 1n 1u 2u)
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 10f
cinn inn 0 10f

* latch phase from the logic's buffers
* The cycle is shorter than the search's to save time.
vlatch latchs 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)
xbuf_latch latchs 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2
xinv_latch latchs 0 0 vdd vdd latch_b sky130_fd_sc_hd__inv_2
cw_latch latch 0 10f
cw_latch_b latch_b 0 10f

* cell under test, loaded by the buffer that returns q to the logic
xdut inp inn latch latch_b q vdd 0 comparator
xbuf_q q 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2
cw_q q 0 10f

.control
save v(q) v(latchs) v(cmp) v(vdd)

* offset by bisection on the differential input
* The step is held to 50 ps, since a coarse step alone can turn a decision near the offset.
let lo = -10m
let hi = 10m
let k = 0
while k < 14
  let mid = (lo + hi)/2
  alterparam vd = $&mid
  reset
  tran 0.05n 115n 0 0.05n
  let half = v(vdd)[0]/2
  let qend = v(q)[length(v(q)) - 1]
  if qend > half
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let offset = (lo + hi)/2
let offset_mv = 1000*offset

* An offset at the end of the search range is no measurement, so it is not printed
if abs(offset) < 9.9m
  echo "offset_mv = $&offset_mv"
else
  echo "comparator offset beyond the 10 mV search range"
end

* decision time, 1 mV and 0.1 mV beyond the offset
alterparam vd = $&offset
alterparam vs = 1m
reset
tran 0.05n 330n 0 0.05n
let half = v(vdd)[0]/2
meas tran rise_1mv trig v(latchs) val=$&half td=200n rise=1 targ v(cmp) val=$&half td=200n rise=1
let delay_ns = 1e9*rise_1mv
echo "delay_ns = $&delay_ns"

alterparam vs = 0.1m
reset
tran 0.05n 330n 0 0.05n
let half = v(vdd)[0]/2
meas tran rise_fine trig v(latchs) val=$&half td=200n rise=1 targ v(cmp) val=$&half td=200n rise=1
let delay_fine_ns = 1e9*rise_fine
echo "delay_fine_ns = $&delay_fine_ns"
.endc
.end
