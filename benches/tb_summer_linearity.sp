tb_summer_linearity  summer main pair DC transfer and compression
* ============================================================================
* tb_summer_linearity.sp  summer main pair DC transfer and compression
* ============================================================================
.include header.spice
.include cells.spice

.param vcm={vdd*5/7}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vsum   vsum   0 {vdd}
vdrive vdrive 0 {vdd}
vbias  vbias  0 {vdd}
iref   vbias  iref 20u
xbias  iref vbn vbias 0 bias

* ----------------------------------------------------------------------------
* Differential input around vcm, 500 ohm a side
* ----------------------------------------------------------------------------
* vcm starts at 5/7 vdd, where the CTLE holds its output common mode, and the
* sweep is repeated at a fixed 0.5 V.
* vhalf is half the differential input and is swept, and the inverting VCVS
* puts the other half on inn so the common mode stays at vcm.
vcmsrc in_cm   0     {vcm}
vhalf  inp_src in_cm dc 0
einn   inn_src in_cm inp_src in_cm -1
rinp   inp_src inp 500
rinn   inn_src inn 500

* ----------------------------------------------------------------------------
* Latch side: static CMOS levels, b1 = b2 = +1
* ----------------------------------------------------------------------------
vd1p d1p_src 0 {vdd}
vd1n d1n_src 0 0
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
* Tap codes 0, so the DAC current sits in the dump pair
* ----------------------------------------------------------------------------
vt15 tap1[5] 0 0
vt14 tap1[4] 0 0
vt13 tap1[3] 0 0
vt12 tap1[2] 0 0
vt11 tap1[1] 0 0
vt10 tap1[0] 0 0
vt25 tap2[5] 0 0
vt24 tap2[4] 0 0
vt23 tap2[3] 0 0
vt22 tap2[2] 0 0
vt21 tap2[1] 0 0
vt20 tap2[0] 0 0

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

.control
set noaskquit

* ----------------------------------------------------------------------------
* DC sweep of the differential input, -300 to +300 mV
* ----------------------------------------------------------------------------
dc vhalf -0.15 0.15 0.0025
* A failed measure keeps its old value, so each one starts at zero.
let out_zero = 0
let out_small_p = 0
let out_small_n = 0
let out_pos = 0
let out_neg = 0
let vid_check = 0
let vid = 2 * v(inp_src, in_cm)
let vout = v(outp) - v(outn)

meas dc out_zero    find vout at=0
meas dc out_small_p find vout at=0.005
meas dc out_small_n find vout at=-0.005
meas dc out_pos     find vout at=0.125
meas dc out_neg     find vout at=-0.125
meas dc vid_check   find vid  at=0.125

* small-signal gain from +-10 mV, large-signal gain from +-250 mV
let gain_small = (out_small_p - out_small_n) / 0.02
let gain_pos = (out_pos - out_zero) / 0.25
let gain_neg = (out_zero - out_neg) / 0.25
let loss_pos_db = db(gain_small) - db(gain_pos)
let loss_neg_db = db(gain_small) - db(gain_neg)
let summer_compression_db_250mv = (loss_pos_db + loss_neg_db) / 2 + abs(loss_pos_db - loss_neg_db) / 2
let out_pos_mv = (out_pos - out_zero) * 1e3
let out_neg_mv = (out_zero - out_neg) * 1e3
let summer_out_250mv_mv = (out_pos_mv + out_neg_mv) / 2 - abs(out_pos_mv - out_neg_mv) / 2
let summer_gain_dc = gain_small
echo "summer_gain_dc = $&summer_gain_dc"
echo "summer_out_pos_250mv_mv = $&out_pos_mv"
echo "summer_out_neg_250mv_mv = $&out_neg_mv"
echo "summer_out_250mv_mv = $&summer_out_250mv_mv"
echo "summer_compression_db_250mv = $&summer_compression_db_250mv"
if abs(vid_check - 0.25) > 0.001
  echo "ERROR: differential input did not reach 250 mV"
end
if gain_small < 0.1
  echo "ERROR: summer linearity sweep found no gain"
end

* output common mode at the ends of the sweep
let out_cm = (v(outp) + v(outn)) / 2
meas dc out_cm_pos find out_cm at=0.125
meas dc out_cm_zero find out_cm at=0
let out_cm_shift_250mv_mv = (out_cm_pos - out_cm_zero) * 1e3
echo "out_cm_shift_250mv_mv = $&out_cm_shift_250mv_mv"

* ----------------------------------------------------------------------------
* Same sweep with the input common mode at 0.5 V
* ----------------------------------------------------------------------------
alterparam vcm=0.5
reset
dc vhalf -0.15 0.15 0.0025
let out_zero = 0
let out_small_p = 0
let out_small_n = 0
let out_pos = 0
let out_neg = 0
let vid_check = 0
let vid = 2 * v(inp_src, in_cm)
let vout = v(outp) - v(outn)

meas dc out_zero    find vout at=0
meas dc out_small_p find vout at=0.005
meas dc out_small_n find vout at=-0.005
meas dc out_pos     find vout at=0.125
meas dc out_neg     find vout at=-0.125
meas dc vid_check   find vid  at=0.125

let gain_small = (out_small_p - out_small_n) / 0.02
let gain_pos = (out_pos - out_zero) / 0.25
let gain_neg = (out_zero - out_neg) / 0.25
let loss_pos_db = db(gain_small) - db(gain_pos)
let loss_neg_db = db(gain_small) - db(gain_neg)
let summer_compression_db_250mv = (loss_pos_db + loss_neg_db) / 2 + abs(loss_pos_db - loss_neg_db) / 2
let out_pos_mv = (out_pos - out_zero) * 1e3
let out_neg_mv = (out_zero - out_neg) * 1e3
let summer_out_250mv_mv = (out_pos_mv + out_neg_mv) / 2 - abs(out_pos_mv - out_neg_mv) / 2
let summer_gain_dc = gain_small
echo "summer_gain_dc_cm050 = $&summer_gain_dc"
echo "summer_out_pos_250mv_mv_cm050 = $&out_pos_mv"
echo "summer_out_neg_250mv_mv_cm050 = $&out_neg_mv"
echo "summer_out_250mv_mv_cm050 = $&summer_out_250mv_mv"
echo "summer_compression_db_250mv_cm050 = $&summer_compression_db_250mv"
if abs(vid_check - 0.25) > 0.001
  echo "ERROR: differential input did not reach 250 mV"
end
if gain_small < 0.1
  echo "ERROR: summer linearity sweep found no gain"
end

let out_cm = (v(outp) + v(outn)) / 2
meas dc out_cm_pos find out_cm at=0.125
meas dc out_cm_zero find out_cm at=0
let out_cm_shift_250mv_mv = (out_cm_pos - out_cm_zero) * 1e3
echo "out_cm_shift_250mv_mv_cm050 = $&out_cm_shift_250mv_mv"
.endc
.end
