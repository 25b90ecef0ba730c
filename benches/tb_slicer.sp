* tb_slicer  StrongARM and SR latch timing, kickback and power
* ============================================================================
* tb_slicer.sp  slicer decision, latch delay, kickback and power
* ============================================================================
.include header.spice
.include cells.spice

* one clock period, 2 UI at 12 Gb/s, at full precision
.param per={2/12e9}
.param vcm=0.5
.csparam vddc={vdd}
.csparam period={per}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The slicer and its latch have a supply of their own, so the clock chain
* and the bias cell are not counted in the slicer power.
vslc   vdd_slc  0 {vdd}
vclk   vdd_clk  0 {vdd}
vbias  vdd_bias 0 {vdd}
iref   vdd_bias iref 20u
xbias  iref vbn vdd_bias 0 bias

* ----------------------------------------------------------------------------
* Clock: CMOS inverter chain at 6 GHz
* ----------------------------------------------------------------------------
vck    ck0 0 pulse(0 {vdd} 40p 15p 15p {per/2-15p} {per})
Nck1p  ck1 ck0 vdd_clk vdd_clk pmos_slvt nfin=3 l=20n
Nck1n  ck1 ck0 0 0 nmos_slvt nfin=3 l=20n
Nck2p  clkd ck1 vdd_clk vdd_clk pmos_slvt nfin=10 l=20n
Nck2n  clkd ck1 0 0 nmos_slvt nfin=10 l=20n
cclk   clkd 0 {1f*wire_scale}
* zero-volt probe for the clock charge drawn by the slicer
vclkm  clkd clk 0

* ----------------------------------------------------------------------------
* Input: summer-like source, 200 ohm a side
* ----------------------------------------------------------------------------
* The common mode (vcms) is 0.5 V for every figure but the two delays at
* 0.45 V and 0.55 V, the ends of the summer output range.
* One differential level a clock cycle, changed 60 ps before the rising edge:
* cycle  0   1   2   3   4   5    6    7    8   9   10  11  12
* mV   -50 +10 -10 +10 -10 +150 -150 +150 -150 +10 +10 -10 -10
.param d0=-0.05 d1=0.01  d2=-0.01 d3=0.01  d4=-0.01
.param d5=0.15  d6=-0.15 d7=0.15  d8=-0.15 d9=0.01
.param d10=0.01 d11=-0.01 d12=-0.01
vcms   cms 0 dc {vcm}
vsp    sp cms pwl(0 {d0/2}
+ {1*per-5p} {d0/2} {1*per+5p} {d1/2} {2*per-5p} {d1/2} {2*per+5p} {d2/2}
+ {3*per-5p} {d2/2} {3*per+5p} {d3/2} {4*per-5p} {d3/2} {4*per+5p} {d4/2}
+ {5*per-5p} {d4/2} {5*per+5p} {d5/2} {6*per-5p} {d5/2} {6*per+5p} {d6/2}
+ {7*per-5p} {d6/2} {7*per+5p} {d7/2} {8*per-5p} {d7/2} {8*per+5p} {d8/2}
+ {9*per-5p} {d8/2} {9*per+5p} {d9/2} {10*per-5p} {d9/2} {10*per+5p} {d10/2}
+ {11*per-5p} {d10/2} {11*per+5p} {d11/2} {12*per-5p} {d11/2} {12*per+5p} {d12/2})
vsn    sn cms pwl(0 {-d0/2}
+ {1*per-5p} {-d0/2} {1*per+5p} {-d1/2} {2*per-5p} {-d1/2} {2*per+5p} {-d2/2}
+ {3*per-5p} {-d2/2} {3*per+5p} {-d3/2} {4*per-5p} {-d3/2} {4*per+5p} {-d4/2}
+ {5*per-5p} {-d4/2} {5*per+5p} {-d5/2} {6*per-5p} {-d5/2} {6*per+5p} {-d6/2}
+ {7*per-5p} {-d6/2} {7*per+5p} {-d7/2} {8*per-5p} {-d7/2} {8*per+5p} {-d8/2}
+ {9*per-5p} {-d8/2} {9*per+5p} {-d9/2} {10*per-5p} {-d9/2} {10*per+5p} {-d10/2}
+ {11*per-5p} {-d10/2} {11*per+5p} {-d11/2} {12*per-5p} {-d11/2} {12*per+5p} {-d12/2})
rsp    sp inp 200
rsn    sn inn 200
cinp   inp 0 {1f*wire_scale}
cinn   inn 0 {1f*wire_scale}

* ----------------------------------------------------------------------------
* Threshold code, sign and magnitude
* ----------------------------------------------------------------------------
vd7    dac7 0 0
vd6    dac6 0 0
vd5    dac5 0 0
vd4    dac4 0 0
vd3    dac3 0 0
vd2    dac2 0 0
vd1    dac1 0 0
vd0    dac0 0 0

* ----------------------------------------------------------------------------
* Slicer, latch and loads
* ----------------------------------------------------------------------------
xsa    inp inn clk outp outn dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vbn vdd_slc 0 strongarm
coutp  outp 0 {1f*wire_scale}
coutn  outn 0 {1f*wire_scale}
xla    outp outn q qb qd qdb vdd_slc 0 sr_latch
* far tap-1 gates and wire
cq     q   0 {0.6f + 1f*wire_scale}
cqb    qb  0 {0.6f + 1f*wire_scale}
* tap-2 gates, deserialiser input and wire
cqd    qd  0 {2f + 1f*wire_scale}
cqdb   qdb 0 {2f + 1f*wire_scale}

* 10 Gohm on every node, as in the lane, for the operating point at -40 C
.options rshunt=1e10

.control
set num_threads=1
let vh = vddc/2
tran 0.5p 2.15n

* ----------------------------------------------------------------------------
* Clock edges
* ----------------------------------------------------------------------------
meas tran m_tclk1 when v(clk)=$&vh rise=2
meas tran m_tclk3 when v(clk)=$&vh rise=4
meas tran m_tclk4 when v(clk)=$&vh rise=5
let lo = 0.2*vddc
let hi = 0.8*vddc
meas tran m_clk20 when v(clk)=$&lo rise=4
meas tran m_clk80 when v(clk)=$&hi rise=4

* ----------------------------------------------------------------------------
* Cycle 3 (+10 mV, decision 1) and cycle 4 (-10 mV, decision 0)
* ----------------------------------------------------------------------------
let from3 = m_tclk3 - 5p
let from4 = m_tclk4 - 5p
meas tran m_sa3  when v(outp)=$&vh fall=1 from=$&from3
meas tran m_q3   when v(q)=$&vh   rise=1 from=$&from3
meas tran m_qb3  when v(qb)=$&vh  fall=1 from=$&from3
meas tran m_qd3  when v(qd)=$&vh  rise=1 from=$&from3
meas tran m_sa4  when v(outn)=$&vh fall=1 from=$&from4
meas tran m_q4   when v(q)=$&vh   fall=1 from=$&from4
meas tran m_qb4  when v(qb)=$&vh  rise=1 from=$&from4
meas tran m_qd4  when v(qd)=$&vh  fall=1 from=$&from4

* the loser output must not cross mid-rail in either cycle
let end3 = m_tclk3 + 80p
let end4 = m_tclk4 + 80p
let w3 = (time ge from3) and (time le end3)
let w4 = (time ge from4) and (time le end4)
let loser_min = vecmin(v(outn)*w3 + vddc*(1 - w3))
let loser_min4 = vecmin(v(outp)*w4 + vddc*(1 - w4))
if loser_min4 lt loser_min
  let loser_min = loser_min4
end

* both outputs reset before each rising edge
let r3 = (time ge m_tclk3 - 25p) and (time le m_tclk3 - 3p)
let r4 = (time ge m_tclk4 - 25p) and (time le m_tclk4 - 3p)
let reset_min = vecmin(v(outp)*r3 + vddc*(1 - r3))
let reset_tmp = vecmin(v(outn)*r3 + vddc*(1 - r3))
if reset_tmp lt reset_min
  let reset_min = reset_tmp
end
let reset_tmp = vecmin(v(outp)*r4 + vddc*(1 - r4))
if reset_tmp lt reset_min
  let reset_min = reset_tmp
end
let reset_tmp = vecmin(v(outn)*r4 + vddc*(1 - r4))
if reset_tmp lt reset_min
  let reset_min = reset_tmp
end

* ----------------------------------------------------------------------------
* Decisions of cycles 1 to 12, read on q 60 ps after each edge
* ----------------------------------------------------------------------------
compose expect values 1 0 1 0 1 0 1 0 1 1 0 0
let wrong = 0
let k = 0
repeat 12
  let ta = m_tclk1 + k*period + 60p
  let wq = (time ge ta) and (time le ta + 2p)
  let qlevel = vecmax(v(q)*wq)
  if expect[k] gt 0.5
    if qlevel lt 0.8*vddc
      let wrong = wrong + 1
    end
  else
    if qlevel gt 0.2*vddc
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Glitch on the held outputs when a decision repeats (cycles 10 and 12)
* ----------------------------------------------------------------------------
let te = m_tclk1 + 9*period
let wg = (time ge te - 5p) and (time le te + 80p)
let glitch = vecmax((vddc - v(q))*wg)
let glitch_tmp = vecmax(v(qb)*wg)
let glitch = glitch_tmp gt glitch ? glitch_tmp : glitch
let te = m_tclk1 + 11*period
let wg = (time ge te - 5p) and (time le te + 80p)
let glitch_tmp = vecmax(v(q)*wg)
let glitch = glitch_tmp gt glitch ? glitch_tmp : glitch
let glitch_tmp = vecmax((vddc - v(qb))*wg)
let glitch = glitch_tmp gt glitch ? glitch_tmp : glitch

* ----------------------------------------------------------------------------
* Kickback: input disturbance across the source resistors
* ----------------------------------------------------------------------------
* Cycles 5 to 8 carry 150 mV (the largest main cursor), cycles 3 and 4 carry
* 10 mV. Each window runs from 35 ps before the rising edge to 100 ps after
* it, which covers sampling, regeneration and reset but no input step.
let kick = abs((v(inp) - v(inn)) - (v(sp) - v(sn)))
let wkb = 0*time
let wks = 0*time
let k = 3
repeat 6
  let te = m_tclk1 + (k - 1)*period
  let wk = (time ge te - 35p) and (time le te + 100p)
  if k lt 5
    let wks = wks + wk
  else
    let wkb = wkb + wk
  end
  let k = k + 1
end
let kick_big = vecmax(kick*wkb)
let kick_small = vecmax(kick*wks)

* ----------------------------------------------------------------------------
* Power over cycles 1 to 4 and clock charge
* ----------------------------------------------------------------------------
let p_end = m_tclk1 + 4*period
meas tran m_islc avg i(vslc) from=$&m_tclk1 to=$&p_end
let c_from = m_tclk3 - 20p
let c_to = m_tclk3 + 20p
meas tran m_qclk integ i(vclkm) from=$&c_from to=$&c_to

* ----------------------------------------------------------------------------
* Checks and figures
* ----------------------------------------------------------------------------
let ok = 1
if wrong gt 0
  echo "tb_slicer error: $&wrong cycles decided against the input"
  let ok = 0
end
if reset_min lt 0.9*vddc
  echo "tb_slicer error: an output is not reset before the clock edge"
  let ok = 0
end
if loser_min lt vh
  echo "tb_slicer error: the losing output crossed mid-rail"
  let ok = 0
end
let seq3 = (m_sa3 gt m_tclk3) and (m_q3 gt m_sa3) and (m_qb3 gt m_sa3) and (m_qd3 gt m_sa3)
let seq4 = (m_sa4 gt m_tclk4) and (m_q4 gt m_sa4) and (m_qb4 gt m_sa4) and (m_qd4 gt m_sa4)
if (seq3 lt 0.5) or (seq4 lt 0.5)
  echo "tb_slicer error: an edge was found out of order"
  let ok = 0
end
if ok gt 0.5
  let t_q3 = m_q3 - m_tclk3
  let t_q4 = m_q4 - m_tclk4
  let clk_to_q_ps = 1e12*(t_q3 gt t_q4 ? t_q3 : t_q4)
  let t_sa3 = m_sa3 - m_tclk3
  let t_sa4 = m_sa4 - m_tclk4
  let strongarm_decision_ps = 1e12*(t_sa3 gt t_sa4 ? t_sa3 : t_sa4)
  let l3 = (m_q3 gt m_qb3 ? m_q3 : m_qb3) - m_sa3
  let l4 = (m_q4 gt m_qb4 ? m_q4 : m_qb4) - m_sa4
  let latch_ps = 1e12*(l3 gt l4 ? l3 : l4)
  let b3 = m_q3 gt m_qb3 ? m_q3 : m_qb3
  let b4 = m_q4 gt m_qb4 ? m_q4 : m_qb4
  let t_both3 = b3 - m_tclk3
  let t_both4 = b4 - m_tclk4
  let clk_to_both_ps = 1e12*(t_both3 gt t_both4 ? t_both3 : t_both4)
  let t_qd3 = m_qd3 - m_tclk3
  let t_qd4 = m_qd4 - m_tclk4
  let clk_to_qd_ps = 1e12*(t_qd3 gt t_qd4 ? t_qd3 : t_qd4)
  let clk_to_qd_min_ps = 1e12*(t_qd3 lt t_qd4 ? t_qd3 : t_qd4)
  let kickback_mv = 1e3*kick_big
  let kickback_10mv_mv = 1e3*kick_small
  let slicer_power_uw = -1e6*m_islc*vddc
  let clk_load_ff = 1e15*m_qclk/vddc
  let clk_rise_ps = 1e12*(m_clk80 - m_clk20)
  let latch_glitch_mv = 1e3*glitch
  echo "clk_to_q_ps = $&clk_to_q_ps"
  echo "clk_to_both_ps = $&clk_to_both_ps"
  echo "strongarm_decision_ps = $&strongarm_decision_ps"
  echo "latch_ps = $&latch_ps"
  echo "clk_to_qd_ps = $&clk_to_qd_ps"
  echo "clk_to_qd_min_ps = $&clk_to_qd_min_ps"
  echo "kickback_mv = $&kickback_mv"
  echo "kickback_10mv_mv = $&kickback_10mv_mv"
  echo "slicer_power_uw = $&slicer_power_uw"
  echo "clk_load_ff = $&clk_load_ff"
  echo "clk_rise_ps = $&clk_rise_ps"
  echo "latch_glitch_mv = $&latch_glitch_mv"
end

* ----------------------------------------------------------------------------
* Delay at the ends of the input common-mode range
* ----------------------------------------------------------------------------
* loop vectors live in the constant plot, so each run's plot can be dropped
setplot const
let cm_values = vector(2)
let cm_values[0] = 0.45
let cm_values[1] = 0.55
let ic = 0
repeat 2
  let cm = cm_values[ic]
  alter vcms dc = $&cm
  tran 0.5p 0.9n
  meas tran m_c3 when v(clk)=$&vh rise=4
  meas tran m_c4 when v(clk)=$&vh rise=5
  let f3 = m_c3 - 5p
  let f4 = m_c4 - 5p
  meas tran m_cq3 when v(q)=$&vh rise=1 from=$&f3
  meas tran m_cq4 when v(q)=$&vh fall=1 from=$&f4
  meas tran m_cqb3 when v(qb)=$&vh fall=1 from=$&f3
  meas tran m_cqb4 when v(qb)=$&vh rise=1 from=$&f4
  let b3 = m_cq3 gt m_cqb3 ? m_cq3 : m_cqb3
  let b4 = m_cq4 gt m_cqb4 ? m_cq4 : m_cqb4
  let t3 = b3 - m_c3
  let t4 = b4 - m_c4
  let tcm = 1e12*(t3 gt t4 ? t3 : t4)
  if (t3 lt 0) or (t4 lt 0) or (t3 gt 80p) or (t4 gt 80p)
    echo "tb_slicer error: no clean decision at common mode $&cm V"
  end
  if ic lt 0.5
    echo "clk_to_both_cm045_ps = $&tcm"
  else
    echo "clk_to_both_cm055_ps = $&tcm"
  end
  destroy $curplot
  let ic = ic + 1
end
alter vcms dc = 0.5

* ----------------------------------------------------------------------------
* Power with the full positive code
* ----------------------------------------------------------------------------
* Code +127 puts the whole DAC current into xp, which then flows until reset.
alter vd6 dc = $&vddc
alter vd5 dc = $&vddc
alter vd4 dc = $&vddc
alter vd3 dc = $&vddc
alter vd2 dc = $&vddc
alter vd1 dc = $&vddc
alter vd0 dc = $&vddc
tran 0.5p 0.9n
meas tran m_tclk1f when v(clk)=$&vh rise=2
let p_end = m_tclk1f + 4*period
meas tran m_islcf avg i(vslc) from=$&m_tclk1f to=$&p_end
let slicer_power_code127_uw = -1e6*m_islcf*vddc
echo "slicer_power_code127_uw = $&slicer_power_code127_uw"
.endc
.end
