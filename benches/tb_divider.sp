* tb_divider  divider phase after reset, loaded by both deserialisers
* ============================================================================
* tb_divider.sp  divider reset phase, output delay and power
* ============================================================================
.include header.spice
.include cells.spice
.csparam vddc = {vdd}

* ----------------------------------------------------------------------------
* Bench drivers
* ----------------------------------------------------------------------------
.subckt tb_inv a y vdd vss nf=1
Np y a vdd vdd pmos_slvt nfin={nf} l=20n
Nn y a vss vss nmos_slvt nfin={nf} l=20n
.ends

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vbench  vdd      0 pwl(0 0 100p {vdd})
vdiv    vdd_div  0 pwl(0 0 100p {vdd})

* ----------------------------------------------------------------------------
* Clocks I and IB at 6 GHz, rising edges of I at 300 ps + n * 166.67 ps
* ----------------------------------------------------------------------------
* I rises at tck0, the others a quarter period apart, all from one period
.param per  = {2 / 12e9}
.param tck0 = -52.33p
vck_i  sck_i  0 pulse(0 {vdd} {tck0} 10p 10p {per/2 - 10p} {per})
xck1_i  sck_i  mck_i  vdd 0 tb_inv nf=4
xck2_i  mck_i  ck_i  vdd 0 tb_inv nf=16
cck_i  ck_i  0 {1f*wire_scale}
vck_q  sck_q  0 pulse(0 {vdd} {tck0 + per/4} 10p 10p {per/2 - 10p} {per})
xck1_q  sck_q  mck_q  vdd 0 tb_inv nf=4
xck2_q  mck_q  ck_q  vdd 0 tb_inv nf=16
cck_q  ck_q  0 {1f*wire_scale}
vck_ib sck_ib 0 pulse(0 {vdd} {tck0 + per/2} 10p 10p {per/2 - 10p} {per})
xck1_ib sck_ib mck_ib vdd 0 tb_inv nf=4
xck2_ib mck_ib ck_ib vdd 0 tb_inv nf=16
cck_ib ck_ib 0 {1f*wire_scale}
vck_qb sck_qb 0 pulse(0 {vdd} {tck0 + 3*per/4} 10p 10p {per/2 - 10p} {per})
xck1_qb sck_qb mck_qb vdd 0 tb_inv nf=4
xck2_qb mck_qb ck_qb vdd 0 tb_inv nf=16
cck_qb ck_qb 0 {1f*wire_scale}

* ----------------------------------------------------------------------------
* Reset: rstb rises about 40 ps before a rising edge of IB (between edges 3
* and 4 of I), falls again near edge 14 and rises about 20 ps after the rising
* edge of IB that follows edge 20, so each release is taken by the next IB edge
* ----------------------------------------------------------------------------
vrst srst 0 pwl(0 0 820p 0 830p {vdd} 2633p {vdd} 2643p 0 3713p 0 3723p {vdd})
xrst1 srst mrst vdd 0 tb_inv nf=1
xrst2 mrst rstb vdd 0 tb_inv nf=1
crstb rstb 0 {1f*wire_scale}

* ----------------------------------------------------------------------------
* Divider with both deserialisers of the lane as its load
* ----------------------------------------------------------------------------
xdiv ck_i ck_ib ck3g ck1g5 rstb vdd_div 0 divider
cck3g  ck3g  0 {1f*wire_scale}
* ck1g5 also clocks the logic, taken as one 0.5 fF gate
cck1g5 ck1g5 0 {1f*wire_scale+0.5f}
xde 0 0 ck_i ck_ib ck_q ck_qb ck3g ck1g5 0 0
+ we3 we2 we1 we0 ee3 ee2 ee1 ee0 vdd 0 deser
xdo 0 0 ck_ib ck_i ck_qb ck_q ck3g ck1g5 0 0
+ wo3 wo2 wo1 wo0 eo3 eo2 eo1 eo0 vdd 0 deser

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
tran 1p 5500p
linearize v(ck_i) v(ck_ib) v(ck3g) v(ck1g5) v(rstb) i(vdiv)

let vth = vddc / 2
let tper = 2 / 12e9
let npts = length(time)
let dt = time[1] - time[0]
let ta0 = time[0,npts-2]
let fails = 0
let ok = 1

* crossings of each net, rising and falling, on the uniform grid
let i0 = v(ck_i)[0,npts-2]
let i1 = v(ck_i)[1,npts-1]
let iup = (i0 lt vth) and (i1 ge vth)
let tiup = ta0 + (vth - i0) / (i1 - i0 + 1 - iup) * dt
let b0 = v(ck_ib)[0,npts-2]
let b1 = v(ck_ib)[1,npts-1]
let bup = (b0 lt vth) and (b1 ge vth)
let tbup = ta0 + (vth - b0) / (b1 - b0 + 1 - bup) * dt
let r0 = v(rstb)[0,npts-2]
let r1 = v(rstb)[1,npts-1]
let rup = (r0 lt vth) and (r1 ge vth)
let trup = ta0 + (vth - r0) / (r1 - r0 + 1 - rup) * dt
let g0 = v(ck3g)[0,npts-2]
let g1 = v(ck3g)[1,npts-1]
let gcr = ((g0 lt vth) and (g1 ge vth)) or ((g0 ge vth) and (g1 lt vth))
let tgcr = ta0 + (vth - g0) / (g1 - g0 + 1 - gcr) * dt
let h0 = v(ck1g5)[0,npts-2]
let h1 = v(ck1g5)[1,npts-1]
let hcr = ((h0 lt vth) and (h1 ge vth)) or ((h0 ge vth) and (h1 lt vth))
let thcr = ta0 + (vth - h0) / (h1 - h0 + 1 - hcr) * dt
let hdn = (h0 ge vth) and (h1 lt vth)
let thdn = ta0 + (vth - h0) / (h1 - h0 + 1 - hdn) * dt

* both releases: the first rising edge of IB after rstb rises takes the
* release, and ck3g and ck1g5 must follow the rising edges of I after it
* as 1 0 1 0 1 0 1 0 and 0 1 1 0 0 1 1 0
compose g_want values 1 0 1 0 1 0 1 0
compose h_want values 0 1 1 0 0 1 1 0
let delay_max = 0
let delay_min = 1
let rel = 0
while rel lt 2
  let tfrom = 700p + rel * 2300p
  let trel = vecmin(rup * (ta0 gt tfrom) * trup + (1 - rup * (ta0 gt tfrom)))
  let ttake = vecmin(bup * (ta0 gt trel) * tbup + (1 - bup * (ta0 gt trel)))
  let tci1 = vecmin(iup * (ta0 gt ttake) * tiup + (1 - iup * (ta0 gt ttake)))
  if (trel gt 1e-6) or (ttake gt 1e-6) or (tci1 gt 1e-6)
    echo "release $&rel: no reset or clock edge found"
    let fails = fails + 1
  end

* held low just before the first counting edge
  let ix = floor((tci1 - 20p - time[0]) / dt + 0.5)
  if (v(ck3g)[ix] gt vth) or (v(ck1g5)[ix] gt vth)
    echo "release $&rel: outputs not low in reset"
    let ok = 0
  end

* sequence on the next eight edges of I
  let k = 0
  while k lt 8
    let ix = floor((tci1 + k * tper + 80p - time[0]) / dt + 0.5)
    if ((v(ck3g)[ix] gt vth) ne g_want[k]) or ((v(ck1g5)[ix] gt vth) ne h_want[k])
      echo "release $&rel: wrong output after edge $&k"
      let ok = 0
    end
    let k = k + 1
  end

* every output edge in that span lies within 60 ps after its edge of I
  let win = (ta0 gt tci1 - 20p) and (ta0 lt tci1 + 8 * tper - 20p)
  let pg = tgcr - tci1 - tper * floor((tgcr - tci1 + 20p) / tper)
  let ph = thcr - tci1 - tper * floor((thcr - tci1 + 20p) / tper)
  let dmax = -vecmin(-(gcr * win * pg))
  let dmax2 = -vecmin(-(hcr * win * ph))
  let dmin = vecmin(gcr * win * pg + (1 - gcr * win))
  let dmin2 = vecmin(hcr * win * ph + (1 - hcr * win))
  let dmax = (dmax + dmax2 + abs(dmax - dmax2)) / 2
  let dmin = (dmin + dmin2 - abs(dmin - dmin2)) / 2
  let ngcr = floor(mean(gcr * win) * length(gcr) + 0.5)
  let nhcr = floor(mean(hcr * win) * length(hcr) + 0.5)
  if (dmax gt 60p) or (dmin lt 0) or (ngcr ne 8) or (nhcr ne 4)
    echo "release $&rel: output edges off their edges of I"
    let ok = 0
  end
  let delay_max = (delay_max + dmax + abs(delay_max - dmax)) / 2
  let delay_min = (delay_min + dmin - abs(delay_min - dmin)) / 2

* first falling edge of ck1g5, counted in edges of I after the release
  let tfall = vecmin(hdn * (ta0 gt trel) * thdn + (1 - hdn * (ta0 gt trel)))
  let fall_ps = (tfall - trel) * 1e12
  let fall_edge = floor((tfall - tci1) / tper + 0.5) + 1
  let fall_delay_ps = (tfall - tci1 - (fall_edge - 1) * tper) * 1e12
  if fall_edge ne 4
    let ok = 0
  end
  if rel eq 0
    let ck1g5_fall_ps = fall_ps
    let ck1g5_fall_edge = fall_edge
    let ck1g5_fall_delay_ps = fall_delay_ps
  else
    let ck1g5_fall2_ps = fall_ps
    let ck1g5_fall2_edge = fall_edge
  end
  echo "release $&rel at $&trel s, taken by IB at $&ttake s, first ck1g5 fall $&fall_ps ps later on edge $&fall_edge of I"
  let rel = rel + 1
end

* power over two ck1g5 periods of the first release
let ia = floor((1300p - time[0]) / dt + 0.5)
let ib = floor((1300p + 8 * tper - time[0]) / dt + 0.5)
let divider_power_uw = -mean(i(vdiv)[ia,ib]) * vddc * 1e6
let divider_delay_min_ps = delay_min * 1e12
let divider_delay_max_ps = delay_max * 1e12
let divider_ok = ok and (fails eq 0)
let meas_failures = fails

echo "divider_ok = $&divider_ok"
echo "ck1g5_fall_ps = $&ck1g5_fall_ps"
echo "ck1g5_fall_edge = $&ck1g5_fall_edge"
echo "ck1g5_fall_delay_ps = $&ck1g5_fall_delay_ps"
echo "ck1g5_fall2_ps = $&ck1g5_fall2_ps"
echo "ck1g5_fall2_edge = $&ck1g5_fall2_edge"
echo "divider_delay_min_ps = $&divider_delay_min_ps"
echo "divider_delay_max_ps = $&divider_delay_max_ps"
echo "divider_power_uw = $&divider_power_uw"
echo "meas_failures = $&meas_failures"
.endc
.end
