tb_summer_headroom  summer saturation margins and port capacitance
* ============================================================================
* tb_summer_headroom.sp  summer saturation margins and port capacitance
* ============================================================================
* A crossed-corner header sets crossed_corner to 1 after this default.
.param crossed_corner=0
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

* corner key for the lane table
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg
vcrossed crossed 0 {crossed_corner}
rcrossed crossed 0 1meg

* the summer has no operating point at -40 C without a shunt on every node
.options rshunt=1e10
.control
set noaskquit

* ----------------------------------------------------------------------------
* Largest lane input of each corner
* ----------------------------------------------------------------------------
* The summer input common mode is the CTLE's output common mode
* (ctle_out_cm_v), and the largest input is the largest one-sided CTLE output
* for the worst bit pattern through the channel (ctle_lane_peak_mv), both
* from python3 -m benches.frontend --corner C on the schematic. A corner is
* found by its supply and temperature. A crossed corner has no lane of its
* own and is judged at the input of every corner.
*                 tt      ss_hot  ss_cold  ff_cold
set lane_vdd  = ( 0.700   0.665   0.665    0.735 )
set lane_temp = ( 25      125     -40      -40 )
set lane_cm   = ( 0.4941  0.4645  0.4694   0.5201 )
set lane_vid  = ( 0.2468  0.2538  0.3013   0.2213 )

op
let supply = v(vsum)
set supply = "$&supply"
let kelvin = v(temperature)
set celsius = "$&kelvin"
let crossing = v(crossed)
set crossing = "$&crossing"
set lane_own = 0
if $crossing = 0
  foreach k 1 2 3 4
    let hit = (abs($supply - $lane_vdd[$k]) lt 0.005) & (abs($celsius - $lane_temp[$k]) lt 1)
    if hit = 1
      set lane_own = $k
    end
  end
  if $lane_own = 0
    echo "ERROR: supply $supply V and $celsius C match no corner of the lane table"
    quit
  end
end

* ----------------------------------------------------------------------------
* Port capacitance at 1 GHz, inp and d1p, codes 0 and 31
* ----------------------------------------------------------------------------
* d1p is loaded by a gate of pair a and one of pair b whatever the code, and
* is seen here in both states of b1.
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
* Cases 1 to 6 have no input signal and an input common mode of 0.45, 0.50
* and 0.55 V, each with codes 0 (DAC current in the dump pair) and with both
* taps at 31 of opposite signs (DAC current in pair a of tap 1 and pair b of
* tap 2, output balanced), b1 = b2 = +1. Case 7 puts both taps at 31 pulling
* the same output down and is reported on its own. Cases 8 to 23 are the
* lane input of each corner in turn, plus and minus, with codes 0 and with
* both taps at 31 of opposite signs, so that each output in turn is low with
* a full bank path on it. A DAC unit stack is judged by its top device, from
* its drain to the node below it, and the DAC bias by Nbias_ref and by
* Nbias_out, the drain end of its pmos stack. The tap pairs and the bit, sign
* and dump switches run in triode by design, and the dump pair is judged only
* where it carries the DAC current.
set zero_cm  = ( 0.45 0.45 0.50 0.50 0.55 0.55 0.55 )
set zero_tap = ( 0    31   0    31   0    31   31 )
set zero_t2s = ( 0    1    0    1    0    1    0 )
foreach group tail pair dac dump bias
  foreach kind zero lane
    set {$group}_{$kind} = 1
    set {$group}_{$kind}_at = "none"
  end
end
set lane_input = 0
set lane_input_cm = 0

foreach case 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  if $case < 8
    alterparam vcm=$zero_cm[$case]
    alterparam vid=0
    alterparam t1m=$zero_tap[$case]
    alterparam t2m=$zero_tap[$case]
    alterparam t2s=$zero_t2s[$case]
    set taps = $zero_tap[$case]
    set lane_case = 0
  else
    let k = floor(($case - 8) / 4) + 1
    set k = "$&k"
    if $lane_own > 0
      if $k ne $lane_own
        continue
      end
    end
    let r = ($case - 8) - 4 * floor(($case - 8) / 4)
    let sign = 1 - 2 * (r - 2 * floor(r / 2))
    let taps = 31 * floor(r / 2)
    let v_in = sign * $lane_vid[$k]
    let bank = taps gt 0
    alterparam vcm=$lane_cm[$k]
    alterparam vid=$&v_in
    alterparam t1m=$&taps
    alterparam t2m=$&taps
    alterparam t2s=$&bank
    set taps = "$&taps"
    set lane_case = 1
    if $lane_vid[$k] > $lane_input
      set lane_input = $lane_vid[$k]
      set lane_input_cm = $lane_cm[$k]
    end
  end
  reset
  op

  let tail = v(xsum.tail_p) - @n.xsum.ntail_p[vdssat]
  set tail_at = "Ntail_p"
  let tail_n = v(xsum.tail_n) - @n.xsum.ntail_n[vdssat]
  if tail_n < tail
    let tail = tail_n
    set tail_at = "Ntail_n"
  end
  let pair = v(outn) - v(xsum.tail_p) - @n.xsum.nmain_p[vdssat]
  set pair_at = "Nmain_p"
  let pair_n = v(outp) - v(xsum.tail_n) - @n.xsum.nmain_n[vdssat]
  if pair_n < pair
    let pair = pair_n
    set pair_at = "Nmain_n"
  end
  let dump = v(outp) - v(xsum.dump) - @n.xsum.ndump_p[vdssat]
  set dump_at = "Ndump_p"
  let dump_n = v(outn) - v(xsum.dump) - @n.xsum.ndump_n[vdssat]
  if dump_n < dump
    let dump = dump_n
    set dump_at = "Ndump_n"
  end
  let dac = 1
  set dac_at = "none"
  foreach tap 1 2
    foreach k 0 1 2 3 4
      let cell = v(xsum.tap{$tap}_c{$k}) - v(xsum.tap{$tap}_m{$k}) - @n.xsum.ntap{$tap}_unit{$k}[vdssat]
      if cell < dac
        let dac = cell
        set dac_at = "Ntap{$tap}_unit{$k}"
      end
    end
  end
  let bias = v(xsum.bias_mid) - @n.xsum.nbias_ref[vdssat]
  set bias_at = "Nbias_ref"
  let bias_out = v(xsum.bias_out_s) - v(xsum.dac_gate) - @n.xsum.nbias_out[vdssat]
  if bias_out < bias
    let bias = bias_out
    set bias_at = "Nbias_out"
  end

  let case_tail_mv = tail * 1e3
  let case_pair_mv = pair * 1e3
  let case_dac_mv = dac * 1e3
  let case_dump_mv = dump * 1e3
  let case_bias_mv = bias * 1e3
  let case_vcm = v(inp) / 2 + v(inn) / 2
  let case_vid_mv = (v(inp) - v(inn)) * 1e3
  echo "case $case: vcm $&case_vcm vid $&case_vid_mv mV taps $taps: tail $&case_tail_mv pair $&case_pair_mv dac $&case_dac_mv dump $&case_dump_mv bias $&case_bias_mv mV"

  if $case ne 7
    if $lane_case = 0
      if tail < $tail_zero
        set tail_zero = "$&tail"
        set tail_zero_at = "$tail_at case $case"
      end
      if pair < $pair_zero
        set pair_zero = "$&pair"
        set pair_zero_at = "$pair_at case $case"
      end
      if dac < $dac_zero
        set dac_zero = "$&dac"
        set dac_zero_at = "$dac_at case $case"
      end
      if bias < $bias_zero
        set bias_zero = "$&bias"
        set bias_zero_at = "$bias_at case $case"
      end
      * the dump pair carries current only at codes 0
      if $taps = 0
        if dump < $dump_zero
          set dump_zero = "$&dump"
          set dump_zero_at = "$dump_at case $case"
        end
      end
    else
      if tail < $tail_lane
        set tail_lane = "$&tail"
        set tail_lane_at = "$tail_at case $case"
      end
      if pair < $pair_lane
        set pair_lane = "$&pair"
        set pair_lane_at = "$pair_at case $case"
      end
      if dac < $dac_lane
        set dac_lane = "$&dac"
        set dac_lane_at = "$dac_at case $case"
      end
      if bias < $bias_lane
        set bias_lane = "$&bias"
        set bias_lane_at = "$bias_at case $case"
      end
      * the dump pair carries current only at codes 0
      if $taps = 0
        if dump < $dump_lane
          set dump_lane = "$&dump"
          set dump_lane_at = "$dump_at case $case"
        end
      end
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
  if $case = 7
    let margin_pair_fullscale_mv = pair * 1e3
    let out_low_fullscale_v = v(outp)
    echo "margin_pair_fullscale_mv = $&margin_pair_fullscale_mv"
    echo "out_low_fullscale_v = $&out_low_fullscale_v"
  end
end

* ----------------------------------------------------------------------------
* Figures: worst over both inputs, then each input on its own
* ----------------------------------------------------------------------------
let zero = $tail_zero
let lane = $tail_lane
let margin_tail_mv = 1e3 * ((zero + lane) / 2 - abs(zero - lane) / 2)
let margin_tail_zero_mv = 1e3 * zero
let margin_tail_lane_mv = 1e3 * lane
echo "margin_tail_mv = $&margin_tail_mv"
echo "margin_tail_zero_mv = $&margin_tail_zero_mv"
echo "margin_tail_lane_mv = $&margin_tail_lane_mv"
echo "least tail margin, no input: $tail_zero_at; lane input: $tail_lane_at"

let zero = $pair_zero
let lane = $pair_lane
let margin_pair_mv = 1e3 * ((zero + lane) / 2 - abs(zero - lane) / 2)
let margin_pair_zero_mv = 1e3 * zero
let margin_pair_lane_mv = 1e3 * lane
echo "margin_pair_mv = $&margin_pair_mv"
echo "margin_pair_zero_mv = $&margin_pair_zero_mv"
echo "margin_pair_lane_mv = $&margin_pair_lane_mv"
echo "least pair margin, no input: $pair_zero_at; lane input: $pair_lane_at"

let zero = $dac_zero
let lane = $dac_lane
let margin_dac_mv = 1e3 * ((zero + lane) / 2 - abs(zero - lane) / 2)
let margin_dac_zero_mv = 1e3 * zero
let margin_dac_lane_mv = 1e3 * lane
echo "margin_dac_mv = $&margin_dac_mv"
echo "margin_dac_zero_mv = $&margin_dac_zero_mv"
echo "margin_dac_lane_mv = $&margin_dac_lane_mv"
echo "least dac margin, no input: $dac_zero_at; lane input: $dac_lane_at"

let zero = $dump_zero
let lane = $dump_lane
let margin_dump_mv = 1e3 * ((zero + lane) / 2 - abs(zero - lane) / 2)
let margin_dump_zero_mv = 1e3 * zero
let margin_dump_lane_mv = 1e3 * lane
echo "margin_dump_mv = $&margin_dump_mv"
echo "margin_dump_zero_mv = $&margin_dump_zero_mv"
echo "margin_dump_lane_mv = $&margin_dump_lane_mv"
echo "least dump margin, no input: $dump_zero_at; lane input: $dump_lane_at"

let zero = $bias_zero
let lane = $bias_lane
let margin_bias_mv = 1e3 * ((zero + lane) / 2 - abs(zero - lane) / 2)
let margin_bias_zero_mv = 1e3 * zero
let margin_bias_lane_mv = 1e3 * lane
echo "margin_bias_mv = $&margin_bias_mv"
echo "margin_bias_zero_mv = $&margin_bias_zero_mv"
echo "margin_bias_lane_mv = $&margin_bias_lane_mv"
echo "least bias margin, no input: $bias_zero_at; lane input: $bias_lane_at"
let lane_input_mv = $lane_input * 1e3
let lane_cm_v = $lane_input_cm
echo "lane_input_mv = $&lane_input_mv"
echo "lane_cm_v = $&lane_cm_v"
if $lane_input = 0
  echo "ERROR: no lane input case ran"
end
.endc
.end
