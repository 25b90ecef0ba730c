* tb_slicer_dac  StrongARM threshold against DAC code
* ============================================================================
* tb_slicer_dac.sp  threshold search, DAC step, linearity and offset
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
Nck2p  clk ck1 vdd_clk vdd_clk pmos_slvt nfin=10 l=20n
Nck2n  clk ck1 0 0 nmos_slvt nfin=10 l=20n
cclk   clk 0 {1f*wire_scale}

* ----------------------------------------------------------------------------
* Input: trial level after three cycles at a fixed level, 200 ohm a side
* ----------------------------------------------------------------------------
* Each side is vcm + trial/2 (vtp, vtn) plus a step (vpp, vpn) that holds
* the first three cycles 150 mV below or above the trial level, so the trial
* cycle always follows a known decision. Three cycles let the DAC unit bias
* reach the state of a running slicer, which one cycle does not at the high
* codes. The control section alters all four sources.
vcmp   cmp 0 {vcm}
vtp    tp cmp dc 0
vpp    sp tp pulse(0 0 {3*per-5p} 10p 10p 10n 20n)
vcmn   cmn 0 {vcm}
vtn    tn cmn dc 0
vpn    sn tn pulse(0 0 {3*per-5p} 10p 10p 10n 20n)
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
cq     q   0 {0.6f + 1f*wire_scale}
cqb    qb  0 {0.6f + 1f*wire_scale}
cqd    qd  0 {2f + 1f*wire_scale}
cqdb   qdb 0 {2f + 1f*wire_scale}

* 10 Gohm from every node to ground. Without it the operating point at
* ss_cold fails at code -127, where one input lies above the supply.
.option rshunt=1e10

.control
set num_threads=1
save v(outp) v(outn)

* ----------------------------------------------------------------------------
* Codes and search settings
* ----------------------------------------------------------------------------
* Each search bisects 12 times over the nominal threshold (3 mV a code)
* plus or minus 200 mV, clipped to 600 mV, which leaves 0.1 mV. Every code
* is searched after a decision 0 and after a decision 1. Near 600 mV one
* input lies beyond the supply, which no summer output reaches, so such a
* threshold only shows that the code covers the input range.
let codes = vector(8)*0
let codes[1] = 1
let codes[2] = 8
let codes[3] = 32
let codes[4] = -32
let codes[5] = 64
let codes[6] = 127
let codes[7] = -127
let th0 = vector(8)*0
let th1 = vector(8)*0
let steps = 12
let span = 0.2
let limit = 0.6
let prev_offset = 0.15
let t_step = 3*period - 5p
let t_read = 3*period + 120p
let unresolved = 0
let railed = 0

let i = 0
repeat 8
  let code = codes[i]
  let mag = abs(code)
  let sgn = code lt 0 ? vddc : 0
  alter vd7 dc = $&sgn
  let bit = floor(mag/64) - 2*floor(mag/128)
  let lvl = bit*vddc
  alter vd6 dc = $&lvl
  let bit = floor(mag/32) - 2*floor(mag/64)
  let lvl = bit*vddc
  alter vd5 dc = $&lvl
  let bit = floor(mag/16) - 2*floor(mag/32)
  let lvl = bit*vddc
  alter vd4 dc = $&lvl
  let bit = floor(mag/8) - 2*floor(mag/16)
  let lvl = bit*vddc
  alter vd3 dc = $&lvl
  let bit = floor(mag/4) - 2*floor(mag/8)
  let lvl = bit*vddc
  alter vd2 dc = $&lvl
  let bit = floor(mag/2) - 2*floor(mag/4)
  let lvl = bit*vddc
  alter vd1 dc = $&lvl
  let bit = mag - 2*floor(mag/2)
  let lvl = bit*vddc
  alter vd0 dc = $&lvl

* one search after a decision 0 (j = 0), one after a decision 1 (j = 1)
  let j = 0
  repeat 2
    let prev_sign = j gt 0.5 ? 1 : -1
    let lo = 0.003*code - span
    let hi = 0.003*code + span
    let lo = lo lt -limit ? -limit : lo
    let hi = hi gt limit ? limit : hi
    let lo0 = lo
    let hi0 = hi
    repeat $&steps
      let mid = (lo + hi)/2
      let half = mid/2
      let nhalf = -mid/2
      let prev = mid + prev_sign*prev_offset
      let prev = prev gt 0.7 ? 0.7 : prev
      let prev = prev lt -0.7 ? -0.7 : prev
      let step = (prev - mid)/2
      let nstep = -step
      alter vtp dc = $&half
      alter vtn dc = $&nhalf
      alter @vpp[pulse] = [ $&step 0 $&t_step 10p 10p 10n 20n ]
      alter @vpn[pulse] = [ $&nstep 0 $&t_step 10p 10p 10n 20n ]
      tran 0.5p $&t_read
      let w = time ge t_read - 15p
      let lowp = vecmin(v(outp)*w + vddc*(1 - w))
      let lown = vecmin(v(outn)*w + vddc*(1 - w))
      if abs(lowp - lown) lt 0.1*vddc
        let unresolved = unresolved + 1
      end
      if lowp lt lown
        let hi = mid
      else
        let lo = mid
      end
      destroy $curplot
    end
    if (hi eq hi0) or (lo eq lo0)
      let railed = railed + 1
    end
    if j lt 0.5
      let th0[i] = 1e3*(lo + hi)/2
    else
      let th1[i] = 1e3*(lo + hi)/2
    end
    let j = j + 1
  end
  let i = i + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The threshold of a code is the mean of its two searches. The step is the
* least-squares slope over all eight codes, and the INL is the largest
* distance from that line.
let th = (th0 + th1)/2
let hysteresis_mv = vecmax(abs(th1 - th0))
let code_mean = mean(codes)
let th_mean = mean(th)
let dc = codes - code_mean
let dac_step_mv = mean(dc*(th - th_mean))/mean(dc*dc)
let fit = th_mean + dac_step_mv*dc
let dac_inl_mv = vecmax(abs(th - fit))
let dac_inl_lsb = dac_inl_mv/dac_step_mv
let dac_step_32_mv = (th[3] - th[4])/64
let dac_lsb_mv = th[1] - th[0]
let offset_mv = th[0]
let threshold_p1_mv = th[1]
let threshold_p8_mv = th[2]
let threshold_p32_mv = th[3]
let threshold_n32_mv = th[4]
let threshold_p64_mv = th[5]
let threshold_p127_mv = th[6]
let threshold_n127_mv = th[7]
if railed gt 0
  echo "tb_slicer_dac error: $&railed searches ended at the edge of their window"
else
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "dac_step_mv = $&dac_step_mv"
  echo "dac_step_32_mv = $&dac_step_32_mv"
  echo "dac_lsb_mv = $&dac_lsb_mv"
  echo "dac_inl_mv = $&dac_inl_mv"
  echo "dac_inl_lsb = $&dac_inl_lsb"
  echo "threshold_p1_mv = $&threshold_p1_mv"
  echo "threshold_p8_mv = $&threshold_p8_mv"
  echo "threshold_p32_mv = $&threshold_p32_mv"
  echo "threshold_n32_mv = $&threshold_n32_mv"
  echo "threshold_p64_mv = $&threshold_p64_mv"
  echo "threshold_p127_mv = $&threshold_p127_mv"
  echo "threshold_n127_mv = $&threshold_n127_mv"
  echo "search_unresolved = $&unresolved"
end
.endc
.end
