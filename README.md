# dhawband-downconverter

dhawband-downconverter is the W-band receive channel of one pixel of a
millimetre-wave focal-plane imager, on IHP SG13G2. It converts a differential
75 to 90 GHz input to a 10 to 25 GHz IF with a fixed 65 GHz LO, buffers the LO
and passes it on to the next channel. At power-up a 5-bit SAR trims the LO
drive at the mixer quad against a peak detector and a matched replica.

```
 rf_p/n ─[input ladder]─ stage 1 ─[inter-stage ladder]─ stage 2 ─[output ladder]─► gilbert_core ─► if_amp ─► if_driver ─► if_p/n
                                   lna                                               ▲    │
 lo_in_p/n ─► lo_driver ─── quad drive ────────────────────────────────────────────┘    ├─► peak_detector, main (det_ref_n) ─┐
              │   ▲ tail                                                                  └   peak_detector, replica (det_ref_p) ┴─► comparator ─► sar
              │  lo_dac ◄──────────────────────────────────── code[4:0] ◄──────────────────────────────────────────────────────────────┘
              └─► lo_out_p/n (to the next channel)                                            clk ─► clock_buffer ─► comparator, sar
```

The RF path runs from 3.3 V and the comparator, clock buffer and logic from
1.2 V. Every block is a hand-written SPICE subcircuit in `cells/` on npn13G2,
sg13_lv MOS, rppd, rsil and cap_cmim. Inductors and lines are lumped models
with a Q of 12 (`cells/ind_q12.spice`, `cells/line_q12.spice`) and stay
outside the drawn core. The LNA's three matching networks are ladders
synthesized from a Chebyshev insertion-loss function by `synth/ladder.py`,
which writes `cells/lna_networks.spice`.

## Results

Every figure below comes from the CI run (`.ci/run`, that is `make test`) of
commit 0300f8c in a fresh clone, on the schematic: transistor-level SPICE with estimated wire
loads, at the corners tt, ss_hot, ss_cold and ff_cold, with four fixed
mismatch seeds a corner for the trim. None is from a model or an extracted
layout yet. The full table, with the project's own rows, is in
`doc/datasheet.rst`.

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Conversion gain at 82 GHz, whole channel with the SAR acting | at least 14 dB | 25.4 dB | 18.4 dB (ss_hot) | met |
| Lowest conversion gain 75 to 90 GHz, with the extracted mixer core | at least 14 dB | 25.4 dB on the schematic | 18.3 dB on the schematic (ss_hot, 78 GHz) | open: the core is not drawn yet |
| Gain ripple 75 to 90 GHz | at most 4 dB | 2.4 dB | 4.4 dB (ff_cold) | open |
| Differential S11, 75 to 90 GHz | at most -8 dB | -13.4 dB | -12.0 dB (ss_hot) | met |
| LNA noise figure, 75 to 90 GHz | at most 8.5 dB | 4.6 dB | 6.4 dB (ss_hot) | met |
| LO swing at the quad after trim, four seeds a corner | 240 to 360 mV | 257 to 317 mV | 257 to 324 mV over all | met |
| Clocks from reset release to the final code | at most 12 | 9 | 9 | met |
| LO pass-through gain at 65 GHz | at least 3 dB | 6.1 dB | 4.1 dB (ss_hot) | met |
| Power, both rails, after trim | at most 290 mW | 221 mW | | met |
| Input 1 dB compression at 82 GHz (stretch) | at least -35 dBm | -27.6 dBm | | met |
| LNA noise figure at tt (stretch) | at most 7 dB | 4.6 dB | | met |
| LNA stability factor, 1 to 200 GHz | at least 1 | 1.32 | 1.28 (ff_cold) | met |
| Model against transistors at 82 GHz | at most 1 dB | | | open: no model yet |

The run ended in `SIGNOFF OPEN`: every check that failed is on the open
list. It took 25 minutes on 8 cores (159 CPU minutes).

Open items, each with its reason and best figure, are listed in
`signoff/pending`, which CI prints. The SAR's OpenROAD flow, its bench around
the model, the real-number model and the drawn Gilbert core are not built
yet.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE
code models, Icarus Verilog 13, tclsh with tcllib, Python 3 with NumPy and
pytest, and `signoff`, the project's sign-off tool. `signoff` runs every
bench at the corners of `signoff/downconverter.limits.toml` and holds each
figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed is on the open list, `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make channel` | builds the SAR for ngspice and runs the whole channel at tt, SAR acting, printing the gain of each tone, the ripple, the trim code and the power |
| `make test` | runs the tests of the synthesis and the measurement scripts, then `signoff run` on every configuration in `signoff/` |

`make bench BENCH=lna_ac CORNER=ss_hot` runs one bench at one corner, and
`make networks` regenerates the ladder networks. `make op-tables` and
`make lo-sweep` rewrite the operating-point tables and the DAC sweep in
`doc/`, and `make plots` (which needs matplotlib) redraws the datasheet's
plots. `.ci/run` installs what a
fresh machine lacks and calls `make test`.

## Source tree

| Folder | Contents |
|---|---|
| `cells/` | one block a file, the lumped passives, and the top level `downconverter` |
| `benches/` | ngspice decks, the SAR's d_cosim wrapper and the Tcl measurement scripts |
| `synth/` | the ladder synthesis |
| `rtl/` | the SAR in SystemVerilog |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | datasheet, design review, design notes and run records |
