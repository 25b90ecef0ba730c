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

The figures below are the datasheet's headline figures, from the sign-off
run in CI of commit f953bfc (`signoff run signoff/cinra.toml`), before the
StrongARM's trim pair, the regulated bias cell and the summer's headroom
change of the present cells, except the rows marked present cells (energy,
return loss and INL from the sign-off run in CI of commit 51ebe53, kickback
and DAC step from the benches named in datasheet section 5), on the
schematic with estimated wire loads and a die with mismatch (12 mV sigma
delvtrand on every summer and slicer input device, seeds ibis and juniper).
The lane's codes come from the SystemVerilog logic, trained in Icarus on
the link model of the same corner and die. A transistor lane run compares
256 to 258 bits of PRBS7 after 24 settling bits; that short run proves no
low error rate, and ngspice's devices are noiseless in transient. Model
figures are estimates with 2.2 to 2.5 mV rms of noise and 1 ps rms of
random jitter.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| PRBS7 errors through pads and channel | 0 | 0 in 256 | 0 in 256 | 0 in 256 | 0 in 258 | schematic, lane |
| Eye height, worse summer output (mVppd) | 40 at ss | 138.9 | 119.6 | 186.7 | 130.6 | schematic, lane |
| Eye width, worse summer output (UI) | 0.30 at ss | 0.90 | 0.87 | 0.93 | 0.92 | schematic, lane |
| Model eye against transistors (%) | 20 | 1.7 | 4.9 | 2.9 | 1.0 | model and schematic |
| Error bits against the summer minus the level | 0 | 0 | 0 | 0 | 0 | schematic, lane |
| Adaptation from reset (word clocks) | 50,000 | 1798 | 1642 | 1762 | 1999 | RTL on the model |
| Energy per bit, logic excluded (pJ/bit), present cells | 1.2 at tt | 0.165 | 0.155 | 0.143 | 0.182 | schematic, lane |
| Slicer offset after trim, 8 seeds, every slicer (mV) | 8 | 4.54 | 3.54 | 3.50 | 3.54 | schematic, offset bench |
| Kickback over all 64 interpolator codes and the auxiliary codes (mV), present cells | 5 | 9.29 | 6.16 | 7.97 | 12.13 | schematic, kickback bench (unmet) |
| Interpolator INL (degrees), 32 steps a UI, no reversal, present cells | 15 | 4.79 | 5.04 | 6.37 | 3.35 | schematic, pi bench, fixed clock loads |
| Return loss to 6 GHz (dB), present cells | -10 | -17.1 | -14.7 | -14.7 | -17.3 | schematic, frontend bench |
| Eye scan against the transistor eye (%) | 10 (stretch) | 2.4 | 5.1 | 4.2 | 8.5 | RTL on the model, schematic |
| Slicer DAC step, worse of trim and level (mV), present cells | 2.4 to 3.6 (project) | 2.82 | 2.86 | 2.70 | 2.61 | schematic, slicer bench |

The logic routes through the stock OpenROAD flow on the kit's asap7
platform with no violation, and with a 5% derate its worst setup and hold
slack are 0.080 and 0.040 ns at the slow library corner and 0.312 and
0.018 ns at the fast one (6,331 cells, 892 um2, flow bench). Its bench on
the model passes every case but one listed miss. Both transistor
deserialisers keep every error bit beside its own data bit at all 64
interpolator codes.

Each StrongARM sets its threshold with a trim pair beside its input pair,
whose gates sit on two resistor legs from vdd that share a constant current
steered by the code, so the step holds within a factor of 1.21 over the
corners and the DNL stays under 0.2 step (slicer bench). The link model
reads each slicer's thresholds from a table measured on the die's decks.
The kickback bench now drives the level through the summer's input and
covers the auxiliary codes of a scan, and the auxiliary slicer's kick
misses the 5 mV row at every corner. The summer still misses its 60 mV of
Vds margin at the lane's largest input at both slow corners. The
per-corner results, the blocks, the logic, the doubled wires, the crossed
corners, the CPU time of each bench and the list of what is not met, each
with the run that made it, are in the datasheet. Every open item is listed
in `signoff/pending` with its reason.

## Use

Two commands set up a fresh machine (the machine image provides ngspice 45,
xschem, Icarus Verilog, Yosys, OpenROAD with its flow scripts in
`$FLOW_HOME`, KLayout, the ASAP7 kit under `$PDK_ROOT` and `signoff`):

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
| `benches/` | hand testbench decks and the bench scripts (lane, blocks, frontend, interpolator, kickback, slicer, offset, flow, word delays, crossed corners) |
| `model/` | bit-by-bit link model, its lane object for the logic bench, reference SS-LMS |
| `rtl/` | SystemVerilog logic |
| `flow/` | OpenROAD flow configuration, constraints and hooks for the logic, the measured word delays |
| `tb/` | cocotb benches of the logic against the model |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | pytest tests; planted faults in `tests/faults/` |
| `tools/` | netlister for the xschem cells |
