* tb_clkbuf  clock receivers: duty cycle, skew, quadrature, edges, power
* ============================================================================
* tb_clkbuf.sp  clock receivers into their slicer, divider and pi loads
* ============================================================================
.include header.spice
.include cells.spice
.param per={2 / 12e9} tedge=30p

* supplies and reference
vdd   vdd    0 {vdd}
vclk  vddclk 0 {vdd}
vpi   vddpi  0 {vdd}
iref  vdd iref 20u
xbias iref vbn vdd 0 bias

* bench clocks from 50 ohm a side, Q lags I by 90 degrees
vip sip 0 pulse(0.40 0.70 0        {tedge} {tedge} {per/2-tedge} {per})
vin sin 0 pulse(0.70 0.40 0        {tedge} {tedge} {per/2-tedge} {per})
vqp sqp 0 pulse(0.40 0.70 {per/4}  {tedge} {tedge} {per/2-tedge} {per})
vqn sqn 0 pulse(0.70 0.40 {per/4}  {tedge} {tedge} {per/2-tedge} {per})
rip sip ckip 50
rin sin ckin 50
rqp sqp ckqp 50
rqn sqn ckqn 50

* device under test
xclk ckip ckin ckqp ckqn ci cib cq cqb vbn vddclk 0 clkbuf

* interpolator as the real load, code 0
xpi ci cib cq cqb 0 0 0 0 0 0 ck ckb vbn vddpi 0 pi
cck  ck  0 {3.05f + 1f*wire_scale}
cckb ckb 0 {3.05f + 1f*wire_scale}

* loads: two slicer clocks at 3.05 fF, divider 1 fF, deserialisers 3 fF, wire 1 fF
cci  ci  0 {6.1f + 1f + 3f + 1f*wire_scale}
ccib cib 0 {6.1f + 1f + 3f + 1f*wire_scale}
ccq  cq  0 {3f + 1f*wire_scale}
ccqb cqb 0 {3f + 1f*wire_scale}

.control
tran 0.5p 3.6n 0 0.5p

* thresholds from the corner supply
let vh = 0.5*mean(v(vdd))
let v20 = 0.2*mean(v(vdd))
let v80 = 0.8*mean(v(vdd))

* edges after the coupling capacitors have settled
meas tran t_in    when v(ckip)=v(ckin) rise=1 from=3n
meas tran t_ci    when v(ci)=$&vh  rise=1 from=3n
meas tran t_ci2   when v(ci)=$&vh  rise=2 from=3n
meas tran t_cif   when v(ci)=$&vh  fall=1 from=3n
meas tran t_cib   when v(cib)=$&vh rise=1 from=3n
meas tran t_cibf  when v(cib)=$&vh fall=1 from=3n
meas tran t_cq    when v(cq)=$&vh  rise=1 from=3n
meas tran t_cqf   when v(cq)=$&vh  fall=1 from=3n
meas tran t_cqb   when v(cqb)=$&vh rise=1 from=3n
meas tran t_cqbf  when v(cqb)=$&vh fall=1 from=3n
meas tran r20_ci when v(ci)=$&v20 rise=1 from=3n
meas tran r80_ci when v(ci)=$&v80 rise=1 from=$&r20_ci
meas tran f80_ci when v(ci)=$&v80 fall=1 from=3n
meas tran f20_ci when v(ci)=$&v20 fall=1 from=$&f80_ci
meas tran r20_cib when v(cib)=$&v20 rise=1 from=3n
meas tran r80_cib when v(cib)=$&v80 rise=1 from=$&r20_cib
meas tran f80_cib when v(cib)=$&v80 fall=1 from=3n
meas tran f20_cib when v(cib)=$&v20 fall=1 from=$&f80_cib
meas tran r20_cq when v(cq)=$&v20 rise=1 from=3n
meas tran r80_cq when v(cq)=$&v80 rise=1 from=$&r20_cq
meas tran f80_cq when v(cq)=$&v80 fall=1 from=3n
meas tran f20_cq when v(cq)=$&v20 fall=1 from=$&f80_cq
meas tran i_clk avg i(vclk) from=3n to=3.5n

* figures
let period        = t_ci2 - t_ci
let clkbuf_period_ps     = period*1e12
let clkbuf_duty_ci_pct   = 100*((t_cif - t_ci + period)/period - floor((t_cif - t_ci + period)/period))
let clkbuf_duty_cib_pct  = 100*((t_cibf - t_cib + period)/period - floor((t_cibf - t_cib + period)/period))
let clkbuf_duty_cq_pct   = 100*((t_cqf - t_cq + period)/period - floor((t_cqf - t_cq + period)/period))
let clkbuf_duty_cqb_pct  = 100*((t_cqbf - t_cqb + period)/period - floor((t_cqbf - t_cqb + period)/period))
let clkbuf_i_ib_skew_ps  = (t_cibf - t_ci - period*floor((t_cibf - t_ci)/period + 0.5))*1e12
let clkbuf_ib_phase_error_ps = (t_cib - t_ci - period/2 - period*floor((t_cib - t_ci)/period))*1e12
let clkbuf_q_qb_skew_ps  = (t_cqbf - t_cq - period*floor((t_cqbf - t_cq)/period + 0.5))*1e12
let clkbuf_iq_phase_deg  = 360*((t_cq - t_ci)/period - floor((t_cq - t_ci)/period))
let clkbuf_delay_ps      = (t_ci - t_in - period*floor((t_ci - t_in)/period))*1e12
let clkbuf_rise_ci_ps = (r80_ci - r20_ci)*1e12
let clkbuf_fall_ci_ps = (f20_ci - f80_ci)*1e12
let clkbuf_rise_cib_ps = (r80_cib - r20_cib)*1e12
let clkbuf_fall_cib_ps = (f20_cib - f80_cib)*1e12
let clkbuf_rise_cq_ps = (r80_cq - r20_cq)*1e12
let clkbuf_fall_cq_ps = (f20_cq - f80_cq)*1e12
let clkbuf_power_mw      = -i_clk*mean(v(vdd))*1e3
print clkbuf_period_ps clkbuf_duty_ci_pct clkbuf_duty_cib_pct clkbuf_duty_cq_pct clkbuf_duty_cqb_pct
print clkbuf_i_ib_skew_ps clkbuf_ib_phase_error_ps clkbuf_q_qb_skew_ps clkbuf_iq_phase_deg clkbuf_delay_ps
print clkbuf_rise_ci_ps clkbuf_fall_ci_ps clkbuf_rise_cib_ps clkbuf_fall_cib_ps clkbuf_rise_cq_ps clkbuf_fall_cq_ps
print clkbuf_power_mw
.endc
.end
