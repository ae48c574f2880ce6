# dhawband-downconverter

dhawband-downconverter is the W-band receive channel of one pixel of a
millimetre-wave focal-plane imager, on IHP SG13G2. It converts a differential
75 to 90 GHz input to a 10 to 25 GHz IF with a fixed 65 GHz LO, buffers the LO
and passes it on to the next channel. At power-up a 5-bit SAR trims the LO
drive at the mixer quad against a peak detector and a matched replica.

```
 rf_p/n ─[input ladder]─ stage 1 ─[inter-stage ladder]─ stage 2 ─[output ladder]─► gilbert_core* ─► if_amp ─► if_driver ─► if_p/n
                                   lna                                               ▲    │
 lo_in_p/n ─► lo_driver ─── quad drive ────────────────────────────────────────────┘    ├─► peak_detector, main (det_ref_n) ─┐
              │   ▲ tail                                                                  └   peak_detector, replica (det_ref_p) ┴─► comparator ─► sar
              │  lo_dac ◄──────────────────────────────────── code[4:0] ◄──────────────────────────────────────────────────────────────┘
              └─► lo_out_p/n (to the next channel)                                            clk ─► clock_buffer ─► comparator, sar

 * drawn by layout/gilbert_core.py and simulated from its extracted netlist
```

The RF path runs from 3.3 V and the comparator, clock buffer and logic from
1.2 V. Every block is a hand-written SPICE subcircuit in `cells/` on npn13G2,
sg13_lv MOS, rppd, rsil and cap_cmim. Inductors and lines are lumped models
with a Q of 12 (`cells/ind_q12.spice`, `cells/line_q12.spice`) and stay
outside the drawn core. The LNA's three matching networks are ladders
synthesized from a Chebyshev insertion-loss function by `synth/ladder.py`,
which writes `cells/lna_networks.spice`. The Gilbert mixer core is drawn as
common-centroid layout by `layout/gilbert_core.py` from the kit's own PCells,
and every channel run simulates its extracted netlist.

## Results

The figures below come from a rehearsal of `.ci/run` on commit a302e54 in a
fresh clone on the development machine (8 cores), at the corners tt, ss_hot, ss_cold and
ff_cold, with four fixed mismatch seeds a corner for the trim. *Extracted*
means the whole channel with the Gilbert core simulated from its extracted
layout and every other block from its schematic. *Model* means the
real-number model on parameters that the same run measured at that corner.
The LO pass-through gain is from `signoff sim signoff/downconverter.toml
lo_pass` on commit af0bca9, because that bench stopped in the rehearsal
(its park resistors were sized for the earlier 100 uA detector bleed). The
full table is in `doc/datasheet.rst`.

| Figure | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| Conversion gain at 82 GHz, whole channel with the SAR acting | at least 14 dB | 30.7 dB | 24.2 dB (ss_hot) | extracted | met |
| Lowest conversion gain 75 to 90 GHz | at least 14 dB | 30.7 dB | 23.7 dB (ss_hot, 90 GHz) | extracted | met |
| Gain ripple 75 to 90 GHz | at most 4 dB | 0.88 dB | 1.23 dB (ff_cold) | extracted | met |
| Differential S11, 75 to 90 GHz | at most -8 dB | -13.4 dB | -12.0 dB (ss_hot) | extracted core as the LNA's load | met |
| LNA noise figure, 75 to 90 GHz | at most 8.5 dB | 4.5 dB | 6.4 dB (ss_hot) | extracted core as the LNA's load, .noise | met |
| LO swing at the quad one clock after done, four seeds a corner | 240 to 360 mV | 272 to 312 mV | 241.5 to 349.7 mV over all | schematic LO path, extracted core | met |
| Clocks from reset release to done | at most 12 | 10 | 10 | schematic LO path, extracted core | met |
| LO pass-through gain at 65 GHz | at least 3 dB | 6.1 dB | 4.1 dB (ss_hot) | schematic LO path, extracted core | met |
| Power, both rails, after trim, each bias pin fed by 200 uA with 100 kohm to ground in parallel | at most 290 mW | 222 mW | | extracted | met |
| Input 1 dB compression at 82 GHz (stretch) | at least -35 dBm | -32.9 dBm | | extracted | met |
| LNA noise figure at tt (stretch) | at most 7 dB | 4.5 dB | | extracted core as the LNA's load | met |
| cmp valid after the clock edge, 0.5 mV input | at most 1.85 ns (`flow/sar.sdc`) | 1.553 ns | 1.840 ns (ss_cold) | schematic | met |
| Hold-node residue at the delayed strobe | at most 0.5 mV | 0.30 mV | 0.49 mV (ss_cold) | schematic LO path, extracted core | met |
| Model against transistors, gain at 82 GHz | at most 1 dB | 0.22 dB | 0.49 dB (ss_cold) | model, extracted | met |
| SAR bench around the model | no failed check | 0 of 48 | | model and RTL | met |
| SAR route violations | none | 0 | | routed layout | met |
| SAR setup slack at the slow corner | at least 0 | | 0.0002 ns | routed layout | met |
| SAR hold slack at the fast corner | at least 0 | | 0.1145 ns | routed layout | met |

The SAR runs as it is routed. In every transistor run it reads cmp at the
time its flops would (the clock tree's early arrival less the input gate and
setup of the paired Liberty corner) and sets its code at the routed
clock-to-code time, so the trim and the whole channel close the loop with
the timing that `make sar-flow` reports. The clock plan's table, corner by
corner, is in `doc/datasheet.rst`.

The LO swing with the LO arriving 10 ns after reset release is a make target
(`make late-lo`), since the SAR bench covers a late LO around the model.
Its last run (`make late-lo` on the tree of a302e54) gave 299.9 mV at tt,
with the first search restarted and done at the 17th clock.

One row is open. The detector gap under mismatch reaches 8.10 mV on one
seed at ss_hot against 5 mV, and that seed leaves 5 mV at every corner. The planted fault that halves bit 4 of the DAC is not
caught by the model's code-31 row, which it leaves just over its 400 mV
limit, and is caught by the model's DAC-line row. Every open item, with its
reason and best figure, is listed in `signoff/pending`, which CI prints.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE
code models, Icarus Verilog 13, tclsh with tcllib, Python 3 with NumPy and
pytest, Yosys, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`,
and `signoff`, the project's sign-off tool. `signoff` runs every bench at
the corners of `signoff/downconverter.limits.toml` and holds each figure to
the specification. Its last line is the verdict, and only `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that everything that failed is on the
open list, `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make channel` | builds the SAR for ngspice and runs the whole channel at tt, SAR acting, printing the gain of each tone, the ripple, the trim code and the power |
| `make test` | runs the tests of the synthesis, the measurement scripts, the model and the flow script, then `signoff run` on every configuration in `signoff/` |

`make bench BENCH=lna_ac CORNER=ss_hot` runs one bench at one corner, and
`make bench BENCH=model CORNER=ss_hot` runs the model's block runs, its trim
and the agreement check at one corner. `make networks` regenerates the
ladder networks, and `make layout` draws the Gilbert core into
`build/gds/gilbert_core.gds` (`make layout-png` redraws
`doc/gilbert_core_layout.png`). `make sar-flow` takes the SAR through the
OpenROAD flow in `build/flow` (`make sar-layout-png` redraws
`doc/sar_layout.png`). `make crossings` runs the blocks' short benches at the
crossed corners and rewrites `doc/crossings.rst`. `make op-tables` and
`make lo-sweep` rewrite the operating-point tables and the DAC sweep in
`doc/`, `make late-lo` runs the 35 ns trim with the LO arriving 10 ns after
reset release, `make solver-study` holds the trim's and the channel's
solver settings against a gear reltol 1e-5 reference and rewrites
`doc/solver_study_trim.rst` and `doc/solver_study_channel.rst`, and `make
plots` (which needs matplotlib) redraws the
datasheet's plots from a finished sign-off run. `.ci/run` installs what a
fresh machine lacks and calls `make test`.

## Source tree

| Folder | Contents |
|---|---|
| `cells/` | one block a file, the lumped passives, and the top level `downconverter` |
| `benches/` | ngspice decks, the SAR's d_cosim wrapper, the Tcl measurement scripts and the model's block runs |
| `model/` | the channel's real-number model |
| `rtl/` | the SAR in SystemVerilog |
| `tb/` | the SAR's reset test, its bench around the model and the model's trim bench |
| `flow/` | the SAR's OpenROAD flow settings, constraints and script |
| `synth/` | the ladder synthesis |
| `layout/` | the Gilbert core's layout script |
| `corners/` | the crossed corners and the late-LO run, which make targets run outside CI |
| `signoff/` | the sign-off configurations (channel, drawn core, crossed corners), the locked limits and the open list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | datasheet, design review, design notes and run records |
