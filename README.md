# Cinra

Cinra is a 12 Gb/s NRZ receiver slice with on-die eye scan, designed at
transistor level on the ASAP7 predictive FinFET kit at 0.7 V. It takes a
medium-reach chip-to-chip channel (daughter card, connector and backplane,
14 dB at 6 GHz) through a half-rate front end with a CTLE and a two-tap
current-mode DFE, and hands 4-bit words at 1.5 GHz to its SystemVerilog logic.
One auxiliary slicer per path is both the sign-sign LMS error slicer and the
eye monitor, so the eye that is scanned is the eye that the data slicer sees.

```
 padp/padn -> rx_term -> ctle -+-> summer_e -+-> strongarm data_e -> sr_latch -+-> deser_e -> word_e[3:0], err_e[3:0]
 150 fF/side  25+25 ohm legs   |   tap1 tap2  +-> strongarm aux_e  -> sr_latch -+
              cal isolation    |   (odd) (even)
              vcm buffer       +-> summer_o -+-> strongarm data_o -> sr_latch -+-> deser_o -> word_o[3:0], err_o[3:0]
                                             +-> strongarm aux_o  -> sr_latch -+
 ckip/ckin, ckqp/ckqn (6 GHz) -> clkbuf -> I, IB, Q, QB -> slicers, deserialisers, divider (3 GHz, 1.5 GHz)
                                        -> pi (64 codes over 360 degrees) -> auxiliary slicer clocks
 iref (20 uA) -> bias -> vbn to every tail and DAC
```

## Results

The figures below are from the sign-off run in CI of commit 22f2ab9
(`signoff run signoff/cinra.toml`) at tt, on the schematic with estimated
wire loads; a run of the lane bench by hand (`make lane CORNER=tt`) gave the
same lane figures. The lane's codes come from the SystemVerilog logic,
trained in Icarus on the link model of the same corner. A transistor lane
run compares 258 bits of PRBS7 after 48 settling bits; that short run proves
no low error rate, and ngspice's devices are noiseless in transient. Model
figures are estimates.

| Figure | Limit | tt | Source |
|---|---|---|---|
| PRBS7 errors through pads and channel | 0 | 0 in 258 bits | schematic, lane |
| The same words through the RTL's PRBS7 checker | 0 | 0 in 240 bits | RTL replay of the lane's words |
| Eye height, worse summer output | at least 40 mVppd (slow corners) | 135.4 mVppd | schematic, lane |
| Eye width, worse summer output | at least 0.30 UI (slow corners) | 0.84 UI | schematic, lane |
| Energy per bit, logic excluded | at most 1.2 pJ/bit | 0.131 pJ/bit | schematic, lane |
| Error bits set on a sent zero | 0 | 0 | schematic, lane |
| Error bits against the summer minus the level | 0 | 22 (unmet) | schematic, lane |
| Model eye height against transistors | within 20% | 157.2 against 135.4 mVppd (16%) | model and schematic |
| Adaptation from reset | at most 50,000 word clocks | 4586 | RTL on the model |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL in Icarus |
| Return loss at the pad to 6 GHz | -10 dB or better | -17.1 dB | schematic, frontend |
| Interpolator steps per UI, reversals, INL | at least 32, 0, at most 15 deg | 32, 0, 4.8 deg | schematic, pi |
| Model margin at 1e-12 | 25 mVppd, 0.25 UI (stretch) | 121 mVppd, 0.71 UI | model, 2.39 mV rms noise, 1 ps rms jitter |

At ff_cold the lane carries PRBS7 too (0 errors in 258 bits, 99.5 mVppd,
same run). At ss_hot and ss_cold
the lane and blocks benches stop in the slicer characterisation, because the
StrongARM DAC bias settles slowly after power-up, so no slow-corner lane
figures exist yet. The per-corner results, with the run that made each
figure, are in the datasheet. Every open item is listed in
`signoff/pending` with its reason.

## Use

Two commands set up a fresh machine (the machine image provides ngspice 45,
xschem, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT` and `signoff`):

    python3 -m pip install numpy scipy numba scikit-rf matplotlib cocotb pytest
    make netlists

One command runs the lane at a corner (tt, ss_hot, ss_cold or ff_cold), and
one runs the tests:

    make lane CORNER=tt
    make test

The project is signed off by `signoff`, a tool it needs but does not contain:
`signoff run signoff/cinra.toml` runs every bench at every corner and holds
each figure to the specification's limits. Only a run whose last line is
SIGNOFF PASS is signed off. Items that are not met yet are listed in
`signoff/pending` and printed by CI.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, and the project's ASAP7 device symbols |
| `spice/` | `rx_path.sp` and `rx_lane.sp`, the levels above the leaf cells |
| `channel/` | RLGC channel description, its generated SPICE ladder `channel.sp` |
| `benches/` | hand testbench decks and the bench scripts (lane, blocks, frontend, interpolator) |
| `model/` | bit-by-bit link model, its lane object for the logic bench, reference SS-LMS |
| `rtl/` | SystemVerilog logic |
| `tb/` | cocotb benches of the logic against the model |
| `flow/` | OpenROAD flow for the logic, not built yet |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | pytest tests; planted faults in `tests/faults/` |
| `tools/` | netlister for the xschem cells |
