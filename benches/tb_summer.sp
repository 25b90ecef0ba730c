tb_summer  summer gain, tap weights and tap-1 settling
* ============================================================================
* tb_summer.sp  summer gain, tap weights and tap-1 settling
* ============================================================================
.include header.spice
.include cells.spice

.param vcm=0.5 vid=0
.param t1m=0 t1s=0 t2m=0 t2s=0
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vsum   vsum   0 {vdd}
vdrive vdrive 0 {vdd}
vbias  vbias  0 {vdd}
iref   vbias  iref 20u
xbias  iref vbn vbias 0 bias

* ----------------------------------------------------------------------------
* CTLE side: 500 ohm a side stands in for the CTLE load resistors
* ----------------------------------------------------------------------------
* One-UI pulse from -100 mV to +100 mV differential at 850 ps for the main
* cursor. Before 700 ps the input is balanced so the operating points and the
* tap-1 edges see no main signal.
vinp inp_src 0 dc {vcm+vid/2} ac 0.5
+ pwl(0 {vcm+vid/2} 700p {vcm+vid/2} 725p {vcm-0.05} 850p {vcm-0.05} 875p {vcm+0.05}
+     933.3p {vcm+0.05} 958.3p {vcm-0.05})
vinn inn_src 0 dc {vcm-vid/2} ac 0.5 180
+ pwl(0 {vcm-vid/2} 700p {vcm-vid/2} 725p {vcm+0.05} 850p {vcm+0.05} 875p {vcm-0.05}
+     933.3p {vcm-0.05} 958.3p {vcm+0.05})
rinp inp_src inp 500
rinn inn_src inn 500

* ----------------------------------------------------------------------------
* Latch side: CMOS drivers for d1 and d2
* ----------------------------------------------------------------------------
* d1 starts at b1 = +1, falls at 300 ps and rises at 500 ps.
vd1p d1p_src 0 pwl(0 {vdd} 300p {vdd} 315p 0 500p 0 515p {vdd})
vd1n d1n_src 0 pwl(0 0 300p 0 315p {vdd} 500p {vdd} 515p 0)
vd2p d2p_src 0 {vdd}
vd2n d2n_src 0 0
xdrive1p d1p_src d1p_mid vdrive inverter
xdrive2p d1p_mid d1p     vdrive inverter
xdrive1n d1n_src d1n_mid vdrive inverter
xdrive2n d1n_mid d1n     vdrive inverter
xdrive3p d2p_src d2p_mid vdrive inverter
xdrive4p d2p_mid d2p     vdrive inverter
xdrive3n d2n_src d2n_mid vdrive inverter
xdrive4n d2n_mid d2n     vdrive inverter

.subckt inverter in out supply
Nup   out in supply supply pmos_slvt nfin=2 l=20n
Ndown out in 0      0      nmos_slvt nfin=2 l=20n
.ends

* ----------------------------------------------------------------------------
* Tap codes, static CMOS levels
* ----------------------------------------------------------------------------
vt15 tap1[5] 0 {vdd*t1s}
vt14 tap1[4] 0 {vdd*bit(t1m, 4)}
vt13 tap1[3] 0 {vdd*bit(t1m, 3)}
vt12 tap1[2] 0 {vdd*bit(t1m, 2)}
vt11 tap1[1] 0 {vdd*bit(t1m, 1)}
vt10 tap1[0] 0 {vdd*bit(t1m, 0)}
vt25 tap2[5] 0 {vdd*t2s}
vt24 tap2[4] 0 {vdd*bit(t2m, 4)}
vt23 tap2[3] 0 {vdd*bit(t2m, 3)}
vt22 tap2[2] 0 {vdd*bit(t2m, 2)}
vt21 tap2[1] 0 {vdd*bit(t2m, 1)}
vt20 tap2[0] 0 {vdd*bit(t2m, 0)}

* ----------------------------------------------------------------------------
* Summer under test
* ----------------------------------------------------------------------------
xsum inp inn d1p d1n d2p d2n
+    tap1[5] tap1[4] tap1[3] tap1[2] tap1[1] tap1[0]
+    tap2[5] tap2[4] tap2[3] tap2[2] tap2[1] tap2[0]
+    outp outn vbn vsum 0 summer

* ----------------------------------------------------------------------------
* Loads: data and auxiliary StrongARM input pairs, wires between blocks
* ----------------------------------------------------------------------------
* Gate load of two StrongARM input pairs, 6 nmos_slvt fins a side each, with
* the channel held on to give the full gate capacitance.
Ndata_p 0 outp 0 0 nmos_slvt nfin=6 l=20n
Ndata_n 0 outn 0 0 nmos_slvt nfin=6 l=20n
Naux_p  0 outp 0 0 nmos_slvt nfin=6 l=20n
Naux_n  0 outn 0 0 nmos_slvt nfin=6 l=20n

cwire_outp outp 0 {1f*wire_scale}
cwire_outn outn 0 {1f*wire_scale}
cwire_inp  inp  0 {1f*wire_scale}
cwire_inn  inn  0 {1f*wire_scale}
cwire_d1p  d1p  0 {1f*wire_scale}
cwire_d1n  d1n  0 {1f*wire_scale}
cwire_d2p  d2p  0 {1f*wire_scale}
cwire_d2n  d2n  0 {1f*wire_scale}
cwire_vbn  vbn  0 {1f*wire_scale}

* the summer has no operating point at -40 C without a shunt on every node
.options rshunt=1e10
.control
set noaskquit

* ----------------------------------------------------------------------------
* Operating point, codes 0
* ----------------------------------------------------------------------------
op
let edge_low = 0.1 * v(vsum)
let edge_high = 0.9 * v(vsum)
set edge_low = "$&edge_low"
set edge_high = "$&edge_high"
let out_cm_v = (v(outp) + v(outn)) / 2
let summer_power_mw = -i(vsum) * v(vsum) * 1e3
let diff_zero = v(outp) - v(outn)
let out_offset_mv = diff_zero * 1e3
set cm_zero = "$&out_cm_v"
set diff0 = "$&diff_zero"
echo "out_cm_v = $&out_cm_v"
echo "summer_power_mw = $&summer_power_mw"
echo "out_offset_mv = $&out_offset_mv"

* ----------------------------------------------------------------------------
* Tap weights from codes 0 and 31, b1 = b2 = +1
* ----------------------------------------------------------------------------
* A weight of the wrong sign means the pairs or the steering are crossed.
alterparam t1m=31
reset
op
let tap1_lsb_mv = ($diff0 - (v(outp) - v(outn))) / 31 * 1e3
let cm_shift = 1e3 * ((v(outp) + v(outn)) / 2 - $cm_zero)
let power_mw = -i(vsum) * v(vsum) * 1e3
set lsb1 = "$&tap1_lsb_mv"
echo "tap1_lsb_mv = $&tap1_lsb_mv"
echo "out_cm_shift_tap1_mv = $&cm_shift"
echo "summer_power_tap31_mw = $&power_mw"
if tap1_lsb_mv < 0.5
  echo "ERROR: tap1 weight has the wrong sign or no step"
end

alterparam t1s=1
reset
op
let tap1_lsb_sign1_mv = ((v(outp) - v(outn)) - $diff0) / 31 * 1e3
echo "tap1_lsb_sign1_mv = $&tap1_lsb_sign1_mv"
if tap1_lsb_sign1_mv < 0.5
  echo "ERROR: tap1 sign bit does not reverse the weight"
end

* step across the major carry, 15 to 16, against the mean step
alterparam t1s=0
alterparam t1m=15
reset
op
let diff15 = v(outp) - v(outn)
set diff15 = "$&diff15"
alterparam t1m=16
reset
op
let step16_mv = ($diff15 - (v(outp) - v(outn))) * 1e3
let tap1_dnl16_lsb = step16_mv / $lsb1 - 1
echo "tap1_dnl16_lsb = $&tap1_dnl16_lsb"

alterparam t1m=0
alterparam t2m=31
reset
op
let tap2_lsb_mv = ($diff0 - (v(outp) - v(outn))) / 31 * 1e3
let cm_shift = 1e3 * ((v(outp) + v(outn)) / 2 - $cm_zero)
echo "tap2_lsb_mv = $&tap2_lsb_mv"
echo "out_cm_shift_tap2_mv = $&cm_shift"
if tap2_lsb_mv < 0.5
  echo "ERROR: tap2 weight has the wrong sign or no step"
end

alterparam t2s=1
reset
op
let tap2_lsb_sign1_mv = ((v(outp) - v(outn)) - $diff0) / 31 * 1e3
echo "tap2_lsb_sign1_mv = $&tap2_lsb_sign1_mv"
if tap2_lsb_sign1_mv < 0.5
  echo "ERROR: tap2 sign bit does not reverse the weight"
end

* ----------------------------------------------------------------------------
* Tap linearity over every signed code, b1 = b2 = +1
* ----------------------------------------------------------------------------
* The weight at code c is the output drop from codes 0, with sign 1 taken as
* the negative codes. INL is from the line through -31 and +31, DNL is each
* step against the mean step, both in LSB and worst over the codes.
setplot new
set sweep = "$curplot"
let weight = vector(63)
foreach tap 1 2
  alterparam t1m=0
  alterparam t1s=0
  alterparam t2m=0
  alterparam t2s=0
  let index = 0
  while index < 63
    let magnitude = abs(index - 31)
    let negative = index lt 31
    alterparam t{$tap}m=$&magnitude
    alterparam t{$tap}s=$&negative
    reset
    op
    let {$sweep}.weight[{$sweep}.index] = $diff0 - (v(outp) - v(outn))
    setplot $sweep
    let index = index + 1
  end
  setplot $sweep
  let lsb = (weight[62] - weight[0]) / 62
  let inl = 0
  let dnl = 0
  let index = 1
  while index < 63
    let error = abs((weight[index] - weight[0]) / lsb - index)
    if error > inl
      let inl = error
    end
    let error = abs((weight[index] - weight[index - 1]) / lsb - 1)
    if error > dnl
      let dnl = error
    end
    let index = index + 1
  end
  let lsb_mv = lsb * 1e3
  echo "tap{$tap}_lsb_signed_mv = $&lsb_mv"
  echo "tap{$tap}_inl_lsb = $&inl"
  echo "tap{$tap}_dnl_lsb = $&dnl"
  if lsb_mv < 0.5
    echo "ERROR: tap{$tap} sweep found no step"
  end
end
alterparam t1m=0
alterparam t1s=0

* ----------------------------------------------------------------------------
* Small-signal gain and bandwidth, codes 0
* ----------------------------------------------------------------------------
alterparam t2m=0
alterparam t2s=0
reset
ac dec 40 100meg 300g
let gain = abs(v(outp) - v(outn))
let gain_db = db(gain)
meas ac summer_gain find gain at=100meg
let gain_lf_db = db(summer_gain)
let corner_db = gain_lf_db - 3
meas ac bw_hz when gain_db=corner_db fall=1
let summer_bw_ghz = bw_hz / 1e9
echo "summer_gain = $&summer_gain"
echo "summer_bw_ghz = $&summer_bw_ghz"
if summer_gain < 0.1
  echo "ERROR: summer gain measure found no gain"
end

* ----------------------------------------------------------------------------
* Tap-1 settling at magnitude 31 and the main cursor
* ----------------------------------------------------------------------------
alterparam t1m=31
reset
tran 0.25p 1100p 0 0.5p
let vout = v(outp) - v(outn)
let vd1 = v(d1p) - v(d1n)

meas tran d1_rise trig v(d1p) val=$edge_low rise=1 targ v(d1p) val=$edge_high rise=1
meas tran d1_fall trig v(d1p) val=$edge_high fall=1 targ v(d1p) val=$edge_low fall=1
let d1_edge_ps = ((d1_rise + d1_fall) / 2 + abs(d1_rise - d1_fall) / 2) * 1e12
echo "d1_edge_ps = $&d1_edge_ps"

* b1 goes from +1 to -1 at the first edge and back at the second
meas tran out_b1_high avg vout from=250p to=295p
meas tran out_b1_low  avg vout from=450p to=495p
meas tran out_b1_back avg vout from=650p to=695p
meas tran t_fall_mid when vd1=0 fall=1
meas tran t_rise_mid when vd1=0 rise=1
let step = out_b1_low - out_b1_high
let level_fall = out_b1_high + 0.9 * step
let level_rise = out_b1_low - 0.9 * (out_b1_low - out_b1_back)
meas tran t_fall_90 when vout=level_fall rise=1 from=300p
meas tran t_rise_90 when vout=level_rise fall=1 from=500p
let settle_fall_ps = (t_fall_90 - t_fall_mid) * 1e12
let settle_rise_ps = (t_rise_90 - t_rise_mid) * 1e12
let tap1_settle_ps = (settle_fall_ps + settle_rise_ps) / 2 + abs(settle_fall_ps - settle_rise_ps) / 2
let tap1_weight_mv = step / 2 * 1e3
echo "tap1_weight31_mv = $&tap1_weight_mv"
if tap1_weight_mv < 20
  echo "ERROR: tap-1 edge moved the output by too little to time"
end

* overshoot past the final value after the edge, in percent of the step
meas tran peak_after_fall max vout from=300p to=400p
let tap1_overshoot_pct = (peak_after_fall - out_b1_low) / step * 100
echo "tap1_overshoot_pct = $&tap1_overshoot_pct"
echo "tap1_settle_fall_ps = $&settle_fall_ps"
echo "tap1_settle_rise_ps = $&settle_rise_ps"
echo "tap1_settle_ps = $&tap1_settle_ps"

* main cursor: half the peak excursion of a one-UI pulse of 100 mV one-sided
meas tran base_main avg vout from=800p to=850p
meas tran peak_main max vout from=850p to=1050p
let main_cursor_mv = (peak_main - base_main) / 2 * 1e3
let main_cursor_gain = main_cursor_mv / 100
echo "main_cursor_mv = $&main_cursor_mv"
echo "main_cursor_gain = $&main_cursor_gain"
if main_cursor_mv < 10
  echo "ERROR: main cursor pulse did not reach the output"
end
.endc
.end
