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

RESULTS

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
`make networks` regenerates the ladder networks. `.ci/run` installs what a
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
