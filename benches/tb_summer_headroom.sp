tb_summer_headroom  summer saturation margins and port capacitance
* ============================================================================
* tb_summer_headroom.sp  summer saturation margins and port capacitance
* ============================================================================
.include header.spice
.include cells.spice

.param vcm=0.5 vid=0
.param t1m=0 t1s=0 t2m=0 t2s=0
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

* ----------------------------------------------------------------------------
* Supplies, bias and inputs
* ----------------------------------------------------------------------------
vsum  vsum  0 {vdd}
vbias vbias 0 {vdd}
iref  vbias iref 20u
xbias iref vbn vbias 0 bias

vinp inp 0 {vcm+vid/2} ac 0
vinn inn 0 {vcm-vid/2}
vd1p d1p 0 {vdd} ac 0
vd1n d1n 0 0
vd2p d2p 0 {vdd}
vd2n d2n 0 0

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

xsum inp inn d1p d1n d2p d2n
+    tap1[5] tap1[4] tap1[3] tap1[2] tap1[1] tap1[0]
+    tap2[5] tap2[4] tap2[3] tap2[2] tap2[1] tap2[0]
+    outp outn vbn vsum 0 summer

.control
set noaskquit

* ----------------------------------------------------------------------------
* Port capacitance at 1 GHz, inp and d1p, codes 0 and 31
* ----------------------------------------------------------------------------
* d1p is loaded by a gate of pair a and one of pair b whatever the code, and
* is seen here in both states of b1.
op
let supply = v(vsum)
set supply = "$&supply"
alter vinp acmag = 1
ac lin 1 1g 1g
let input_ff = -imag(i(vinp)) / (2 * pi * 1g) * 1e15
echo "input_ff = $&input_ff"
alter vinp acmag = 0
alter vd1p acmag = 1
set d1_max = 0
foreach code 0 31
  foreach level 1 0
    alterparam t1m=$code
    reset
    alter vinp acmag = 0
    alter vd1p acmag = 1
    if $level = 0
      alter vd1p dc = 0
      alter vd1n dc = $supply
    end
    ac lin 1 1g 1g
    let d1 = -imag(i(vd1p)) / (2 * pi * 1g) * 1e15
    if d1 > $d1_max
      set d1_max = "$&d1"
    end
  end
end
let tap1_gate_ff = $d1_max
echo "tap1_gate_ff = $&tap1_gate_ff"
alterparam t1m=0
reset

* ----------------------------------------------------------------------------
* Margin above saturation, Vds - Vdsat, of every current source and the pair
* ----------------------------------------------------------------------------
* Each case is an input common mode with codes 0 (DAC current in the dump
* pair) or with both taps at 31 of opposite signs (DAC current in pair a of
* tap 1 and pair b of tap 2, output balanced), b1 = b2 = +1 and no input
* signal. The last case puts both taps at 31 pulling the same output down and
* is reported on its own. A DAC unit stack is judged by its top device, from
* its drain to the node below it. Codes 0 give the dump path and the opposite
* signs at 31 give both sign switches with every bit switch in the bank path.
* The tap pairs and the bit, sign and dump switches run in triode by design.
set tail_min = 1
set pair_min = 1
set dac_min = 1
set dump_min = 1
foreach case 1 2 3 4 5 6 7
  if $case = 1
    alterparam vcm=0.45
  end
  if $case = 3
    alterparam vcm=0.5
  end
  if $case = 5
    alterparam vcm=0.55
  end
  if $case = 2
    alterparam t1m=31
    alterparam t2m=31
    alterparam t2s=1
  end
  if $case = 3
    alterparam t1m=0
    alterparam t2m=0
    alterparam t2s=0
  end
  if $case = 4
    alterparam t1m=31
    alterparam t2m=31
    alterparam t2s=1
  end
  if $case = 5
    alterparam t1m=0
    alterparam t2m=0
    alterparam t2s=0
  end
  if $case = 6
    alterparam t1m=31
    alterparam t2m=31
    alterparam t2s=1
  end
  if $case = 7
    alterparam t2s=0
  end
  reset
  op

  let tail = v(xsum.tail_p) - @n.xsum.ntail_p[vdssat]
  let tail_n = v(xsum.tail_n) - @n.xsum.ntail_n[vdssat]
  if tail_n < tail
    let tail = tail_n
  end
  let pair_p = v(outn) - v(xsum.tail_p) - @n.xsum.nmain_p[vdssat]
  let pair_n = v(outp) - v(xsum.tail_n) - @n.xsum.nmain_n[vdssat]
  let pair = pair_p
  if pair_n < pair_p
    let pair = pair_n
  end
  let dump = v(outp) - v(xsum.dump) - @n.xsum.ndump_p[vdssat]
  let dac = 1
  foreach tap 1 2
    foreach k 0 1 2 3 4
      let cell = v(xsum.tap{$tap}_c{$k}) - v(xsum.tap{$tap}_m{$k}) - @n.xsum.ntap{$tap}_unit{$k}[vdssat]
      if cell < dac
        let dac = cell
      end
    end
  end
  let case_tail_mv = tail * 1e3
  let case_pair_mv = pair * 1e3
  let case_dac_mv = dac * 1e3
  let case_dump_mv = dump * 1e3
  echo "case $case: tail $&case_tail_mv pair $&case_pair_mv dac $&case_dac_mv dump $&case_dump_mv mV"

  if $case < 7
    if tail < $tail_min
      set tail_min = "$&tail"
    end
    if pair < $pair_min
      set pair_min = "$&pair"
    end
    if dac < $dac_min
      set dac_min = "$&dac"
    end
  end
  if $case = 1
    let margin_pair_cm045_mv = pair * 1e3
    echo "margin_pair_cm045_mv = $&margin_pair_cm045_mv"
  end
  if $case = 3
    let margin_pair_cm050_mv = pair * 1e3
    echo "margin_pair_cm050_mv = $&margin_pair_cm050_mv"
  end
  if $case = 5
    let margin_pair_cm055_mv = pair * 1e3
    echo "margin_pair_cm055_mv = $&margin_pair_cm055_mv"
  end
  * the dump pair carries current only at codes 0
  if $case = 1
    set dump_min = "$&dump"
  end
  if $case = 3
    if dump < $dump_min
      set dump_min = "$&dump"
    end
  end
  if $case = 5
    if dump < $dump_min
      set dump_min = "$&dump"
    end
  end
  if $case = 7
    let margin_pair_fullscale_mv = pair * 1e3
    let out_low_fullscale_v = v(outp)
    echo "margin_pair_fullscale_mv = $&margin_pair_fullscale_mv"
    echo "out_low_fullscale_v = $&out_low_fullscale_v"
  end
end

let margin_tail_mv = $tail_min * 1e3
let margin_pair_mv = $pair_min * 1e3
let margin_dac_mv = $dac_min * 1e3
let margin_dump_mv = $dump_min * 1e3
echo "margin_tail_mv = $&margin_tail_mv"
echo "margin_pair_mv = $&margin_pair_mv"
echo "margin_dac_mv = $&margin_dac_mv"
echo "margin_dump_mv = $&margin_dump_mv"
.endc
.end
