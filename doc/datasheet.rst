dhawband-downconverter datasheet
================================

dhawband-downconverter is the W-band receive channel of one pixel of a
focal-plane imager on IHP SG13G2. A two-stage cascode LNA with synthesized
ladder networks drives a double-balanced Gilbert-cell mixer, which converts a
differential 75 to 90 GHz input with a 65 GHz LO to a 10 to 25 GHz IF. A
resistively loaded IF amplifier and an emitter-follower driver deliver the IF
into a 100 ohm differential load. The LO driver buffers the incoming LO,
passes it on to the next channel and drives the mixer quad from a 5-bit
current DAC, which a SAR trims at power-up against a peak detector and a
matched replica.

Every figure below names its source. *Schematic* means the transistor-level
SPICE of ``cells/`` in ngspice with estimated wire loads, *model* the
real-number model, and *extracted* a drawn and extracted layout. The Gilbert
mixer core is drawn, and every channel figure is taken with its extracted
netlist while the other blocks stay schematic. The model's figures come from
its own trim and equations, on parameters that the same run measured.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rf_p, rf_n
     - input
     - 75 to 90 GHz differential RF, AC-coupled on chip, 100 ohm differential
   * - if_p, if_n
     - output
     - 10 to 25 GHz differential IF from emitter followers, for a 100 ohm
       differential load with no ground reference
   * - lo_in_p, lo_in_n
     - input
     - 65 GHz LO, -3 dBm, AC-coupled on chip, 100 ohm differential
   * - lo_out_p, lo_out_n
     - output
     - LO passed on to the next channel, AC-coupled on chip, for 50 ohm a
       side
   * - vcc
     - supply
     - RF path, 3.3 V +-5 %
   * - vdd_logic
     - supply
     - comparator, clock buffer and DAC switches, 1.2 V +-5 %
   * - gnd
     - supply
     - ground
   * - ib_rf, ib_lo
     - input
     - bias currents sunk into the chip. Every figure of this datasheet is
       taken with a 200 uA source on each pin with 100 kohm to ground in
       parallel, so less than 200 uA reaches each pin. With 200 uA into each
       pin every bias current and the power rise in proportion, and the
       mixer tail's V_CE at ss_cold falls below 0.6 V.
   * - det_ref_p, det_ref_n
     - input
     - detector base biases, 1.65 V in common mode through 1 kohm each
       (1.69 and 1.61 V). The trim threshold is det_ref_p - det_ref_n,
       80 mV. Below about 1.62 V the main detector's bleed sinks fall under
       0.6 V of V_CE at ss_cold.
   * - clk
     - input
     - 500 MHz clock, 0 to vdd_logic
   * - clk_logic
     - output
     - buffered clock to the SAR
   * - cmp
     - output
     - comparator decision to the SAR, high when the LO swing is above target
   * - code4 to code0
     - input
     - DAC code from the SAR

The SAR (``rtl/sar.sv``) has the ports clk, rst_n, cmp, code[4:0] and done.
It synchronises rst_n in two flops, sets the MSB at the third clock edge after
reset release and decides one bit per clock. At the eighth edge it sets the
code two below the result, registers the comparator's check of that code at
the ninth and returns to the result, and done rises at the tenth edge. A
search whose five decisions are all low (no LO at the quad) or whose check is
high (an LO that arrived part-way) starts again at the tenth edge, and done
stays low until a search ends cleanly. The code then holds until rst_n is
asserted again.

Operating conditions
--------------------

The corners are tt (3.3 V, 27 C), ss_hot (ss with wcs passives and HBTs,
3.135 V, 85 C), ss_cold (the same at -20 C) and ff_cold (ff with bcs passives
and HBTs, 3.465 V, -20 C), with vdd_logic at 1.2 V, 1.14 V and 1.26 V. The
mismatch runs draw four fixed seeds at each corner.

Each bias pin, ib_rf and ib_lo, is fed by a 200 uA source with 100 kohm to
ground in parallel (``benches/sources.inc``), so less than 200 uA reaches the
pin, and every current of the channel is mirrored from what does. With
200 uA into each pin every bias current and the power rise in proportion,
and at ss_cold the mixer tail's V_CE falls below 0.6 V.

Performance
-----------

The figures come from a rehearsal of ``.ci/run`` (which calls ``make test``)
on commit a302e54 in a fresh clone, except where a row names another run. *Extracted* marks runs of the whole channel
with the Gilbert core taken from its extracted layout. The LO-path benches
load the LO driver with the mixer cell, so they too carry the extracted core.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - Worst (corner)
     - Source
   * - Conversion gain at 82 GHz, whole channel, SAR acting
     - at least 14 dB
     - 30.7 dB
     - 24.2 dB (ss_hot)
     - extracted
   * - Lowest conversion gain, 75 to 90 GHz
     - at least 14 dB
     - 30.7 dB
     - 23.7 dB (ss_hot, 90 GHz)
     - extracted
   * - Gain ripple, 75 to 90 GHz
     - at most 4 dB
     - 0.88 dB
     - 1.23 dB (ff_cold)
     - extracted
   * - Differential S11, 75 to 90 GHz
     - at most -8 dB
     - -13.4 dB
     - -12.0 dB (ss_hot)
     - schematic LNA into the extracted core
   * - LNA noise figure, 75 to 90 GHz
     - at most 8.5 dB (7 dB at tt)
     - 4.5 dB
     - 6.4 dB (ss_hot)
     - schematic LNA into the extracted core, .noise
   * - LNA stability factor (Edwards-Sinsky), 1 to 200 GHz
     - at least 1
     - 1.21
     - 1.18 (ff_cold)
     - schematic LNA into the extracted core
   * - LNA common-mode ringing, 2 ns after a kick, LO driver wired as in
       the channel
     - at most 0.1 of the first response
     - 2e-6
     - 3e-6 (ss_hot)
     - schematic LNA into the extracted core
   * - LO swing at the quad one clock after done, four seeds
     - 240 to 360 mV
     - 272 to 312 mV
     - 241.5 mV (ff_cold) to 349.7 mV (ss_hot)
     - schematic LO path, extracted core
   * - LO swing with the LO starting 10 ns late (``make late-lo`` on the
       tree of a302e54, no mismatch sample, done at the 17th clock)
     - 240 to 360 mV
     - 299.9 mV
     -
     - schematic LO path, extracted core
   * - Input 1 dB compression at 82 GHz, code 16 held
     - at least -35 dBm (stretch)
     - -32.9 dBm
     -
     - extracted
   * - Clocks from reset release to done
     - at most 12
     - 10
     - 10
     - schematic LO path, extracted core
   * - Detector idle gap beyond the threshold, four seeds
     - within 5 mV
     - -3.5 to 6.5 mV
     - 8.10 mV (ss_hot), open
     - schematic LO path, extracted core
   * - Hold-node residue at the delayed strobe after a 16 to 8 step at the
       code time
     - at most 0.5 mV
     - 0.30 mV
     - 0.49 mV (ss_cold)
     - schematic LO path, extracted core
   * - Swing at DAC code 0 and 31
     - at most 240 mV at ff_cold, at least 400 mV at ss_hot
     -
     - 184 mV and 490 mV
     - schematic LO path, extracted core
   * - LO pass-through gain at 65 GHz, worse of codes 0 and 31
       (``signoff sim`` of ``lo_pass`` on af0bca9)
     - at least 3 dB
     - 6.1 dB
     - 4.1 dB (ss_hot)
     - schematic LO path, extracted core
   * - Power, both rails, after trim, each bias pin fed by 200 uA with
       100 kohm to ground in parallel
     - at most 290 mW
     - 222 mW
     -
     - extracted
   * - Highest and lowest HBT V_CE, each bias pin fed by 200 uA with
       100 kohm to ground in parallel
     - at most 1.6 V at ff_cold, at least 0.6 V at ss_cold and at ff_cold
       moved to 85 C and 3.135 V
     -
     - 1.46 V and 0.63 V
     - extracted, operating point
   * - Bias line overshoot after a 10 % current step
     - at most 10 %
     - 1.5 %
     - 4.2 % (ff_cold)
     - extracted
   * - cmp valid after the clock edge at the SAR's port, 0.5 mV input
     - at most 1.85 ns, the cmp arrival of ``flow/sar.sdc``
     - 1.553 ns
     - 1.840 ns (ss_cold)
     - schematic
   * - Model gain at 82 GHz against the whole channel at the model's code
     - within 1 dB
     - 30.45 against 30.67 dB (0.22 dB)
     - 0.49 dB (ss_cold, 28.82 against 29.31 dB)
     - model, extracted
   * - Model trims failed at comparator offsets of -3, -1, +1 and +3 times
       2.0 mV, an area estimate and not a measured sigma
     - none
     - 0
     - 0
     - model
   * - Model's own swing at code 31
     - at least 400 mV at ss_hot
     - 568 mV
     - 493 mV (ss_hot)
     - model
   * - Model's DAC line against the swings it is fitted to
     - within 1 step
     - 0.43 step
     - 0.61 step (ss_hot)
     - model
   * - SAR bench around the model, failed checks
     - none
     - 0 of 48
     -
     - model and RTL
   * - SAR route violations, OpenROAD on sg13g2_stdcell
     - none
     - 0
     -
     - routed layout
   * - SAR setup slack, slow corner, 5 % derate
     - at least 0
     -
     - 0.0002 ns
     - routed layout
   * - SAR hold slack, fast corner, 5 % derate
     - at least 0
     -
     - 0.1145 ns
     - routed layout

The conversion gain includes the LNA (about 18 dB into the mixer at tt), the
mixer and IF chain, and the IF low-pass. The SAR raised done at every corner
of the whole channel, at codes 7 (ff_cold) to 15 (ss_hot). The per-device operating points
are in ``operating_points.rst``, the swing of every DAC code in
``lo_sweep.rst``, and the crossed corners in ``crossings.rst``. The trim
runs include mismatch but no noise, because ngspice's devices are silent in
transient. The comparator's noise is estimated under Channel model.

Trim
----

The LO drive at the quad is I_min + code x I_lsb of the DAC, with I_min of
2.0 mA and I_lsb of 0.114 mA (I_max/I_min of 2.75). The quad-drive pair's
loads are 170 ohm with a 62 pH tank, which resonates near 65 GHz with the quad
bases, the drawn core's wiring and the channel's drive wires. A 4.4 pF
capacitor holds the DAC's bias line through a code step, and the hold node (a
110 fF capacitor, about 220 fF with the comparator's gate) is bled by 200 uA,
so it settles before the delayed strobe. The main detector reads the quad through 100 fF and follows the larger
single-ended peak, so its rise at 300 mV differential depends on the quad
waveform's harmonics and moved from about 67 mV at ss_hot to 97 mV at ff_cold
(``lo_codes``, schematic LO path, extracted core, with the earlier 100 uA
bleed; not measured again at 300 mV with 200 uA). The threshold
det_ref_p - det_ref_n of 80 mV centres the trimmed swing in its window over
the corners. The comparator is a two-stage continuous NMOS preamplifier
(about 45 ps, so it follows the hold nodes) ahead of a StrongARM, whose
decision drives cmp through a set-reset output stage with a keeper, so cmp
holds between strobes.

The comparator's offset sigma has not been measured. The model takes 2.0 mV,
scaled by gate area from the 16 um by 0.5 um input pair, and area scaling
underestimates the offset. The trim runs' mismatch seeds carry the
comparator's own mismatch, but at ff_cold a negative comparator offset of
three times its mismatch sigma ends the trim below 240 mV: the trim fails
there. The model's trims at up to three times that estimate therefore do
not give the trim's yield at three sigma of offset.

Clock plan
----------

One decision takes one 2 ns clock period. Times count from the rising edge of
clk at the SAR's clock port (clk_logic). The SAR sets its code t_code after
the edge. The clock buffer fires the comparator delta after the falling edge,
so the DAC, the LO drive, the detectors and the preamplifier have
1.0 + delta - t_code to settle. cmp is then valid t_dec later and must reach
the SAR's flops, through one gate and their setup (t_in), before the next
edge arrives at them through the SAR's clock tree (2.0 + L). ``flow/sar.sdc``
holds the routed SAR to a code due at 0.70 ns and a cmp arriving at 1.85 ns,
and ``comparator_timing`` holds cmp to 1.85 ns at every corner. Each analog
corner is paired with a Liberty corner: ss_hot and ss_cold with slow, tt with
typical and ff_cold with fast.

The table is from the rehearsal of ``.ci/run`` on commit a302e54: delta, t_dec and cmp valid from
``comparator_timing``, the time from the code to the strobe and the residue
from ``settle`` (each bench prints its own delta, which differs by up to
17 ps with the clock net's load), and t_code, L and t_in from ``make
sar-flow`` (``doc/sar_flow.rst``). The first inequality shows as a residue
under 0.5 mV at the strobe, the second as a capture margin of at least 0 ns.
At the slow pairing the settle bench steps the code at the SDC's due time
(0.70 ns), and at tt and ff_cold at the typical and fast Liberty's routed
code time. Both are schematic figures, with the extracted core in the LO
path.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - t_code (ns)
     - delta (ns)
     - code to strobe (ns)
     - residue at the strobe (mV)
     - t_dec, 0.5 mV (ns)
     - cmp valid (ns)
     - t_in (ns)
     - capture, 2.0 + L - t_in (ns)
     - capture margin (ns)
   * - tt
     - typical
     - 0.441
     - 0.310
     - 0.879
     - 0.297
     - 0.240
     - 1.553
     - 0.273
     - 1.929
     - 0.376
   * - ss_hot
     - slow
     - 0.700
     - 0.424
     - 0.741
     - 0.402
     - 0.370
     - 1.797
     - 0.449
     - 1.873
     - 0.075
   * - ss_cold
     - slow
     - 0.700
     - 0.413
     - 0.728
     - 0.489
     - 0.423
     - 1.840
     - 0.449
     - 1.873
     - 0.033
   * - ff_cold
     - fast
     - 0.294
     - 0.231
     - 0.942
     - 0.394
     - 0.163
     - 1.394
     - 0.180
     - 1.956
     - 0.561

At the slow pairing the decision takes longer than the 0.30 ns that the plan
gave it (0.370 ns at ss_hot, 0.423 ns at ss_cold), because the preamplifier
trades gain for the speed it needs to follow the hold nodes. delta is shorter
to match, so cmp is still valid inside the 1.85 ns that ``flow/sar.sdc``
gives it, and the hold nodes settle inside the shorter window thanks to their
200 uA bleed. The comparator's offset is discussed under Trim.


Drawn Gilbert core
------------------

.. image:: gilbert_core_layout.png

The core is drawn by ``layout/gilbert_core.py`` from the kit's PCells
(npn13G2, rppd, cap_cmim) and is mirror-symmetric about its vertical axis.
The quad is drawn as eight Nx=1 halves in the order 1 2 3 4 4 3 2 1, the
transconductor as four Nx=2 halves in the order p n n p with their
degeneration below, and the four tail units in one row. Its loads are
125 ohm, and the mixer's IF low-pass capacitor is the kit's smallest,
because the drawn IF wiring supplies about 4 fF across the pair.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 98.6 um by 44.5 um (4387 um2)
   * - extracted wiring capacitance, all nets (``gilbert_core.wiring_fF``)
     - 175.0 fF
   * - if_p, if_n
     - 7.64 fF, 6.19 fF (1.26 fF between them)
   * - gm_base_p, gm_base_n (transconductor bases)
     - 10.68 fF, 6.88 fF
   * - gm_coll_p, gm_coll_n (transconductor to quad)
     - 10.23 fF, 7.83 fF
   * - quad_p, quad_n
     - 10.42 fF, 11.05 fF (1.47 fF between them)
   * - rf_p, rf_n
     - 6.90 fF each
   * - tail
     - 23.5 fF

The net capacitances come from ``signoff extract signoff/gilbert_core.toml
gilbert_core``. ``signoff run signoff/gilbert_core.toml`` passes the kit's
DRC deck with no error and LVS with a match, and its planted layout fault
(one quad pair's LO straps crossed) is caught by LVS.

Extraction is capacitance only. The resistance and inductance of the core's
wiring at 82 GHz are not extracted, and no figure here includes them.

.. list-table:: Core gain from its RF pins to its IF pins at 82 GHz, IF amplifier as the load (``core`` bench)
   :header-rows: 1

   * - Corner
     - Schematic core
     - Extracted core
     - Moved by extraction
   * - tt
     - 2.87 dB
     - 2.26 dB
     - -0.61 dB
   * - ss_hot
     - 1.43 dB
     - 0.71 dB
     - -0.72 dB
   * - ss_cold
     - 2.48 dB
     - 1.78 dB
     - -0.70 dB
   * - ff_cold
     - 3.85 dB
     - 3.32 dB
     - -0.53 dB

The extracted figures are from ``signoff run signoff/gilbert_core.toml`` and
the schematic ones from ``signoff sim signoff/gilbert_core.toml core
--schematic``, both on commit 9472085. The core, the mixer cell and the
``core`` bench have not changed since. The extracted core also
moves the mixer's input impedance, from 49.7 - j191.6 ohm to 17.2 - j118.0
ohm differential at 82 GHz and tt, so the LNA's output ladder was
re-synthesized for the extracted input (5.56 ohm with 40.8 fF a side). Its
quad nets cost about 21 % of the LO swing per unit of DAC current at ss_hot
and 12 % at ff_cold, which the retuned quad-drive load makes up (see Trim).

The whole channel was not run on the schematic core after the LNA's output
ladder was re-synthesized for the extracted one, so the channel's gain and
ripple have no schematic counterpart on this tree. The core gains above and
the LNA's ladder are the figures that extraction moved.

Channel model
-------------

``model/downconverter.sv`` is a timed real-number model of the channel for
the imager's top-level simulations in Icarus. It reads the parameters of one
corner from a file that the model bench writes from transistor runs at that
corner, and it runs with the SAR's own RTL, which steps its DAC code clock by
clock.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
     - Parameters, from runs at the same corner
   * - Conversion gain
     - G(f) = G_lna(f) + G_mix(f) in dB, linear in dB between the tones at
       75, 78, 82, 86 and 90 GHz and flat outside them
     - G_lna from an AC run of the LNA into the mixer, wired as in the
       channel at the model's trim code. G_mix from a 3 ns transient of the
       mixer and IF chain fed by that LNA, as IF power into 100 ohm over the
       differential power into the mixer.
   * - IF noise
     - N_if = k T0 B F(f) G(f), T0 = 290 K
     - F from ``lna_noise`` (.noise)
   * - LO swing at the quad
     - A = (A_0 + code A_lsb) s(P_lo), first order with time constant tau
       after each change
     - A_0 and A_lsb are the least-squares line through the swings at codes
       0, 16 and 31. s is 1 at -3 dBm, read at -9 and -15 dBm, and 0 with no
       LO. tau leaves the residue that the detector shows at the strobe
       after a 31-to-16 step, 1.0 + delta - t_code after the code
       (``model_lo.sp``).
   * - Comparator decision
     - cmp = (eta A/2 - V_th + V_os + v_n > 0) at each strobe, delta after
       the falling clock edge, with each new code applied t_code after the
       rising edge
     - eta is the detector's rise over the single-ended peak where the rise
       equals V_th. V_th is the detectors' idle gap. V_os is an input. v_n is
       a seeded normal draw of the comparator's input-referred noise. delta
       is ``comparator_timing``'s strobe delay at the corner, and t_code the
       routed SAR's clock-to-code time at the paired Liberty corner
       (``benches/sar_timing.inc``).

The comparator's noise is an estimate. ngspice has no periodic noise
analysis and its devices are silent in transient, so
``benches/comparator_noise.sp`` freezes the comparator at the start of a
decision (clock in the decision phase, the StrongARM pair's drains held at
their precharge level) and integrates the .noise spectrum of the idle
detectors, the preamplifier and the StrongARM pair over one integration
time, referred to the comparator's input. It gives 0.36 mV rms at tt,
0.46 mV at ss_hot, 0.31 mV at ss_cold and 0.31 mV at ff_cold (the model
bench in the rehearsal of a302e54). Through the detector's eta of about 0.5,
0.46 mV at the comparator is about 1.8 mV rms of swing, 0.6 % of 300 mV. The
model's offset sigma is described under Trim.

To use the model, instantiate ``downconverter_model`` beside ``sar`` and
give it a parameter file with ``+params=PATH`` (or the ``PARAMS``
parameter). Every name of the file must be present once, and an unknown,
repeated or non-numeric entry stops the simulation with ``$fatal``.

.. code-block:: systemverilog

   downconverter_model #(.SEED(1)) channel (
       .rf_hz(rf_hz), .rf_dbm(rf_dbm), .lo_mw(lo_mw), .offset_mv(0.0),
       .noise_bw_hz(15.0e9), .clk(clk), .code(code),
       .if_hz(if_hz), .if_dbm(if_dbm), .if_noise_dbm(if_noise_dbm),
       .swing_mv(swing_mv), .detector_mv(detector_mv), .cmp(cmp));
   sar trim (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .done(done));

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_hz, rf_dbm
     - in, real
     - RF tone frequency and available power
   * - lo_mw
     - in, real
     - LO available power in mW, 0 while no LO is present
   * - offset_mv
     - in, real
     - comparator input offset
   * - noise_bw_hz
     - in, real
     - IF noise bandwidth
   * - clk, code
     - in
     - the SAR's clock and code
   * - if_hz, if_dbm
     - out, real
     - IF tone, -200 dBm with no LO
   * - if_noise_dbm
     - out, real
     - IF noise in noise_bw_hz
   * - swing_mv, detector_mv
     - out, real
     - LO swing at the quad and the detector's rise
   * - cmp
     - out
     - comparator decision, updated at each strobe

The bench ``model`` (``benches/model.tcl``) runs the block decks at each
corner, writes ``downconverter.params`` into its run folder, trims with the
model and the SAR, and compares the model's gain at 82 GHz with the whole
channel's, run as transistors with the extracted core at the model's code for
3 ns. ``sar_bench`` (``tb/sar_bench.sv``) checks the SAR around the model at
tt: offsets of -3, 0 and +3 times the model's offset sigma, the swing's
slope moved by 30 % either way, an LO switched on before the first decision,
after the second and the fourth, between the last decision and the check,
and after a whole search, and a reset in the middle of a search.

SAR layout
----------

.. image:: sar_layout.png

The SAR goes through the kit's stock OpenROAD flow on sg13g2_stdcell by
``make sar-flow`` (``doc/sar_flow.rst``): 189 cells with 21 flops on a
122 um square die, routed with no violation. Against the clock plan's
constraints it has 0.0002 ns of setup slack at the slow corner and 0.1145 ns
of hold slack at the fast corner. cmp reaches seven flops, each through one
gate.

Plots
-----

Every plot is generated by ``make plots`` (``scripts/plots.py``) from
sign-off's own run folders: the gain, noise figure, S11 and trim from the CI
run of commit 4304c0b, and the swings from ``make lo-sweep`` with the LO path of that
tree. The channel's gain is on the extracted core. The LNA's curves are its
schematic into the extracted core. The trim is mismatch sample 1 at tt.

.. image:: channel_gain.png

.. image:: lna_nf.png

.. image:: lna_s11.png

.. image:: lo_sweep.png

.. image:: trim.png
