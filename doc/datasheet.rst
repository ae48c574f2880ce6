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
real-number model, and *extracted* a drawn and extracted layout. No model or
extracted figure exists yet: the model and the Gilbert core's layout are on
the open list (``signoff/pending``).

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
     - 200 uA bias currents sunk into the chip
   * - det_ref_p, det_ref_n
     - input
     - detector base biases, about 1.6 V through 1 kohm each. The trim
       threshold is det_ref_p - det_ref_n, 65 mV.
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
reset release, decides one bit per clock and checks the final code once more.
done rises at the 9th edge. A search whose five decisions are all low (no LO
at the quad) or whose final check is high (an LO that arrived part-way) starts
again, and done stays low until a search ends cleanly.

Operating conditions
--------------------

The corners are tt (3.3 V, 27 C), ss_hot (ss with wcs passives and HBTs,
3.135 V, 85 C), ss_cold (the same at -20 C) and ff_cold (ff with bcs passives
and HBTs, 3.465 V, -20 C), with vdd_logic at 1.2 V, 1.14 V and 1.26 V. The
mismatch runs draw four fixed seeds at each corner.

Performance
-----------

The figures come from the CI run (``.ci/run``, which calls ``make test``) of
commit 0300f8c in a fresh clone. Every one is from the schematic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - Worst (corner)
     - Source
   * - Conversion gain at 82 GHz, whole channel, SAR acting
     - at least 14 dB
     - 25.4 dB
     - 18.4 dB (ss_hot)
     - schematic
   * - Lowest conversion gain, 75 to 90 GHz
     - at least 14 dB with the extracted core
     - 25.4 dB
     - 18.3 dB (ss_hot, 78 GHz)
     - schematic only, the row is open
   * - Gain ripple, 75 to 90 GHz
     - at most 4 dB
     - 2.4 dB
     - 4.4 dB (ff_cold), open
     - schematic
   * - Differential S11, 75 to 90 GHz
     - at most -8 dB
     - -13.4 dB
     - -12.0 dB (ss_hot)
     - schematic
   * - LNA noise figure, 75 to 90 GHz
     - at most 8.5 dB (7 dB at tt)
     - 4.6 dB
     - 6.4 dB (ss_hot)
     - schematic .noise
   * - LNA stability factor (Edwards-Sinsky), 1 to 200 GHz
     - at least 1
     - 1.32
     - 1.28 (ff_cold)
     - schematic
   * - LNA common-mode ringing, 2 ns after a kick
     - at most 0.1 of the first response
     - 3e-7
     - 0.016 (ff_cold)
     - schematic
   * - LO swing at the quad after trim, four seeds
     - 240 to 360 mV
     - 257 to 317 mV
     - 257 to 324 mV
     - schematic
   * - Clocks from reset release to the final code
     - at most 12
     - 9
     - 9
     - schematic
   * - LO swing with the LO starting 10 ns late
     - 240 to 360 mV
     - 302 mV
     -
     - schematic
   * - Detector idle gap beyond the threshold, four seeds
     - within 5 mV
     - -5.1 to 3.1 mV
     - -6.2 mV (ss_hot), open
     - schematic
   * - Hold-node residue after a 16 to 8 step
     - at most 0.5 mV
     -
     - 0.85 mV (ss_hot), open
     - schematic
   * - Swing at DAC code 0 and 31
     - at most 240 mV at ff_cold, at least 400 mV at ss_hot
     -
     - 178 mV and 425 mV
     - schematic
   * - LO pass-through gain at 65 GHz, worse of codes 0 and 31
     - at least 3 dB
     - 6.1 dB
     - 4.1 dB (ss_hot)
     - schematic
   * - Power, both rails, after trim
     - at most 290 mW
     - 221 mW
     -
     - schematic
   * - Input 1 dB compression at 82 GHz, code 16 held
     - at least -35 dBm (stretch)
     - -27.6 dBm
     -
     - schematic
   * - Highest and lowest HBT V_CE
     - at most 1.6 V at ff_cold, at least 0.6 V at ss_cold
     -
     - 1.46 V and 0.61 V
     - schematic operating point
   * - Bias line overshoot after a 10 % current step
     - at most 10 %
     - 1.5 %
     - 4.1 % (ff_cold)
     - schematic

The conversion gain includes the LNA (about 19 dB into the mixer at tt), the
mixer and IF chain (about 7 dB at tt) and the IF low-pass. The gain rises
toward 75 GHz at ff_cold, where the ripple row misses. The per-device
operating points are in ``operating_points.rst`` and the swing of every DAC
code in ``lo_sweep.rst``. The comparator's noise is not estimated yet.
ngspice has no periodic noise analysis and its devices are silent in
transient, so the trim runs include mismatch but no noise.

Trim
----

The LO drive at the quad is I_min + code x I_lsb of the DAC, with I_min of
1.84 mA and I_lsb of 0.123 mA. The main detector reads the quad through
100 fF, and its rise is about 0.42 of the single-ended peak, so 300 mV at the
quad gives a rise of about 63 mV. The threshold det_ref_p - det_ref_n of
65 mV is that rise plus half an LSB. The comparator is a continuous NMOS
preamplifier ahead of a StrongARM and a NOR latch, fired on the falling clock
edge. The code changes on the rising edge, and the SAR reads the latch on the
next rising edge.


Plots
-----

.. image:: channel_gain.png

.. image:: lo_sweep.png

Both plots are generated by ``make plots`` (``scripts/plots.py``), the gains from the
CI run of commit 0300f8c and the swings from ``make lo-sweep``, on the schematic.
