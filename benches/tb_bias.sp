* tb_bias  vbn start-up, final value and ripple under the lane's vbn load
* ============================================================================
* tb_bias.sp  vbn start-up, final value and ripple under the lane's vbn load
* ============================================================================
.include header.spice
.include cells.spice

.param tsupply = {1n / 1.5}

* ----------------------------------------------------------------------------
* Supply and reference, ramped from 0 V as in the lane
* ----------------------------------------------------------------------------
* A 20 mVpp square at 1.5 GHz rides on the supply from 1 ns on, standing in
* for the current steps of the other groups on a shared rail.
vsupply vdd_dc 0   pwl(0 0 100p {vdd})
vkickdd vdd vdd_dc pulse(-10m 10m 1n 20p 20p {tsupply / 2 - 20p} {tsupply})
iref    vdd iref   pwl(0 0 100p 20u)
xbias   iref vbn vdd 0 bias

* ----------------------------------------------------------------------------
* vbn load of the lane, 660 nmos_lvt fins
* ----------------------------------------------------------------------------
* quiet tails: CTLE 204, termination buffer 8, StrongARM references 4
vquiet  dquiet 0 pwl(0 0 100p 0.2)
nquiet  dquiet vbn 0 0 nmos_lvt nfin=216 l=20n

* switching tails: summers 40, interpolator 32, drains kicked at 6 GHz
vswitch dswitch 0 pulse(0.15 0.30 200p 20p 20p {tsupply / 8 - 20p} {tsupply / 4})
nswitch dswitch vbn 0 0 nmos_lvt nfin=72 l=20n

* summer tap DACs: 2 x 2 x 31 fins, three in series, top drains kicked at 3 GHz
vdac    ddac 0 pulse(0.15 0.30 200p 20p 20p {tsupply / 4 - 20p} {tsupply / 2})
ndac1   ddac vbn sdac1 0 nmos_lvt nfin=124 l=20n
ndac2   sdac1 vbn sdac2 0 nmos_lvt nfin=124 l=20n
ndac3   sdac2 vbn 0 0 nmos_lvt nfin=124 l=20n

cwire   vbn 0 {1f * wire_scale}

* unit mirror, one fin at 0.3 V
vunit   dunit 0 0.3
nunit   dunit vbn 0 0 nmos_lvt nfin=1 l=20n

* ----------------------------------------------------------------------------
* Settling, final value and ripple
* ----------------------------------------------------------------------------
* The final value is the mean from 14 to 16 ns, three whole periods of the
* supply square. vbn_settle_ns is the last time that vbn lies outside 1% of
* it. vbn_fine_settle_ns is the last time that the mean of vbn over one
* period of the square, centred on that time, lies outside 0.05% of it. One
* period holds whole periods of both load kicks, so the mean carries no
* ripple. Both count from the supply ramp.
.options abstol=1e-10
.control
tran 1p 16n 0 1p

* A failed measure keeps a stale value, so a short run must stop the deck.
let stop_ns = time[length(time) - 1] * 1e9
if stop_ns lt 15.999
  echo "tb_bias error: the transient stops at $&stop_ns ns"
end
linearize v(vbn) v(iref) i(vunit) i(vsupply)

meas tran vbn_final_v avg v(vbn)       from=14n to=16n
meas tran end_top     max v(vbn)       from=15n to=16n
meas tran end_bottom  min v(vbn)       from=15n to=16n
meas tran unit_avg    avg i(vunit)     from=14n to=16n
meas tran vbn_top     max v(vbn)       from=14n to=16n
meas tran vbn_bottom  min v(vbn)       from=14n to=16n
meas tran iref_v      avg v(iref)      from=14n to=16n
meas tran supply_avg  avg i(vsupply)   from=14n to=16n

let band = 0.01 * vbn_final_v
if vbn_final_v lt 0.1
  echo "tb_bias error: vbn ends at $&vbn_final_v V"
end
if (end_top - vbn_final_v gt band) or (vbn_final_v - end_bottom gt band)
  echo "tb_bias error: vbn leaves its 1% band in the last nanosecond"
end

let outside = abs(v(vbn) - vbn_final_v) gt band
let vbn_settle_ns = vecmax(outside * time) * 1e9
let unit_ua = -unit_avg * 1e6
let vbn_ripple_mv = (vbn_top - vbn_bottom) * 1e3
let supply_ua = -supply_avg * 1e6
wrdata tb_bias_wave.txt v(vbn) v(iref)

* period mean
let period = 666.6666666666667e-12
let final = vbn_final_v
let fine_band = 0.0005 * final
let step = time[1] - time[0]
let taps = 0
while (taps + 1) * step le period
  let taps = taps + 1
end
let part = period / step - taps
let last = length(time) - 2 - taps
let total = integ(v(vbn))
let upper = total[taps, last + taps] + part * (total[taps + 1, last + taps + 1] - total[taps, last + taps])
let mean = (upper - total[0, last]) / period
let centre = time[0, last] + period / 2
let outside_fine = abs(mean - final) gt fine_band
let vbn_fine_settle_ns = vecmax(outside_fine * centre) * 1e9

print vbn_settle_ns
print vbn_fine_settle_ns
print vbn_final_v
print unit_ua
print vbn_ripple_mv
print iref_v
print supply_ua
.endc
.end
