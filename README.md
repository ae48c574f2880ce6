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

The figures below come from `.ci/run` of commit 4304c0b in a fresh clone on
the development machine (8 cores), at the corners tt, ss_hot, ss_cold and
ff_cold, with four fixed mismatch seeds a corner for the trim. *Extracted*
means the whole channel with the Gilbert core simulated from its extracted
layout and every other block from its schematic. *Model* means the
real-number model on parameters that the same run measured at that corner.
The full table is in `doc/datasheet.rst`.

| Figure | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| Conversion gain at 82 GHz, whole channel with the SAR acting | at least 14 dB | 30.6 dB | 24.1 dB (ss_hot) | extracted | met |
| Lowest conversion gain 75 to 90 GHz | at least 14 dB | 30.6 dB | 23.6 dB (ss_hot, 90 GHz) | extracted | met |
| Gain ripple 75 to 90 GHz | at most 4 dB | 0.88 dB | 1.23 dB (ff_cold) | extracted | met |
| Differential S11, 75 to 90 GHz | at most -8 dB | -13.5 dB | -12.0 dB (ss_hot) | extracted core as the LNA's load | met |
| LNA noise figure, 75 to 90 GHz | at most 8.5 dB | 4.5 dB | 6.4 dB (ss_hot) | extracted core as the LNA's load, .noise | met |
| LO swing at the quad after trim, four seeds a corner | 240 to 360 mV | 284 to 298 mV | 246 to 329 mV over all | schematic LO path, extracted core | met |
| Clocks from reset release to the final code | at most 12 | 9 | 9 | schematic LO path, extracted core | met |
| LO pass-through gain at 65 GHz | at least 3 dB | 6.1 dB | 4.1 dB (ss_hot) | schematic LO path, extracted core | met |
| Power, both rails, after trim | at most 290 mW | 220 mW | | extracted | met |
| Input 1 dB compression at 82 GHz (stretch) | at least -35 dBm | -32.9 dBm | | extracted | met |
| LNA noise figure at tt (stretch) | at most 7 dB | 4.5 dB | | extracted core as the LNA's load | met |
| Model against transistors, gain at 82 GHz | at most 1 dB | 0.22 dB | 0.47 dB (ss_cold) | model, extracted | met |
| SAR bench around the model | no failed check | 0 of 37 | | model and RTL | met |
| SAR route violations | none | 0 | | routed layout | met |
| SAR setup slack at the slow corner | at least 0 | | -0.586 ns | routed layout | open |
| SAR hold slack at the fast corner | at least 0 | | 0.124 ns | routed layout | met |

The LO swing with the LO arriving 10 ns after reset release is a make target
(`make late-lo`), since the SAR bench covers a late LO around the model. Its
last run gave 290 mV at tt with done at the 15th clock.

Two rows are open. The detector gap under mismatch reaches 5.03 mV on one
seed at ss_hot against 5 mV. The routed SAR sets its code 0.69 ns after the
clock edge at the slow corner, later than the clock plan allows the analog
loop, so its setup slack is -0.586 ns. The planted fault that halves bit 4 of
the DAC is not caught by the model's code-31 row, which it leaves 1.6 mV
over its 400 mV limit, and is caught by the model's DAC-line row. Every open item,
with its reason and best figure, is listed in `signoff/pending`, which CI
prints.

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
`doc/`, `make late-lo` runs the 36 ns trim with the LO arriving 10 ns after
reset release, and `make plots` (which needs matplotlib) redraws the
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
