Design notes
============

Each note records a failure met while designing, its cause and the fix. Figures
are from ``signoff sim`` runs on the schematic unless a note says otherwise.

LNA and ladder networks
-----------------------

Tilted 2nd-order ladder with mixed ends
   A 2nd-order tilted network that starts with a shunt C and ends with a
   series C needs a reflection zero in the right half plane, which the tilted
   functions don't have, so the extraction failed. The inter-stage network
   now ends in a shunt L that also feeds stage 2's base bias, and stage 2's
   input is taken in parallel form.

Mixer base too sharp to absorb
   The mixer transconductor's base (about 25 ohm with 21 fF, Q of 3.8) is
   smaller than the output network's last series C (57 fF), so the
   capacitance could not be absorbed. The last element became a series L that
   is exact at the band centre.

Unrealizable ripple over a wide band
   Narrow tilted bands gave element spreads above 50, and a small ripple over
   a wide band pushed the transmission above 1 just past the band edge. The
   mapping bands were widened and the ripple set to 0.1 to 0.25 dB. A test
   case now checks that the script rejects the unrealizable function.

Extraction on double roots
   Double reflection roots on the frequency axis and leading coefficients
   that nearly cancel stopped the continued-fraction extraction. The double
   roots are now paired, the polynomial is scaled by least squares and the
   magnitude of the reflection at infinity is set to exactly 1.

Low input resistance
   The first cut gave S11 of -8.1 dB at tt because 10 pH of emitter
   degeneration left stage 1's input resistance at 19 ohm. 30 pH raised it to
   about 37 ohm and S11 to -15.5 dB.

Collector resistors
   Resistive collector terminations cost 3 to 4 dB of gain and were removed.
   The cascodes' own output resistance (about 1.5 kohm) now drives the
   ladders, so the doubly terminated ripple and tilt of the synthesis hold
   only approximately.

Stage-2 sink saturating
   The stage-2 tail sinks sat at 0.574 V at ss_cold. The cascode base
   divider was retapped to about 1.85 V, which gives 0.641 V.

Noise and gain at ss_hot, first attempt
   The first LNA gave 10.3 dB into the mixer at tt and 5.7 dB at ss_hot, and
   a noise figure of 8.97 dB at ss_hot against 8.5 dB. The Q = 12 input
   inductors cost about 1.5 dB of noise figure (7.47 dB with them lossless),
   and stage 2 and the mixer weigh more at ss_hot's lower gain. Moving
   current into stage 1 (2 x 4.9 mA) reached only 8.76 dB, and extra current
   bought only about 0.5 dB of gain. The three attempts that followed are
   recorded below.

Termination ratio too low
   A tilted inter-stage ladder with every reflection zero in the left half
   plane can present only about 100 ohm to a current-source collector.
   Extracting it from stage 2's side with the first zero pair mirrored into
   the right half plane presents about 430 ohm, worth about 6 dB at 82 GHz at
   tt (``mirrored_zeros`` in the network table of ``synth/ladder.py``).

Lossy collector resonator at the output
   The first output ladder formed a collector resonator with a loaded Q near
   8 against the inductors' 12, which cost about 2.3 dB. Mirroring the second
   zero pair brings its Q to about 1.6.

Corner shift of tilted bands
   The slow and fast corners move the response by about 5 % (MIM capacitors
   10 %, junction capacitances up to 17 %). Tilted bands centred on the RF
   band gave 4 to 7 dB of estimated channel ripple at ss_hot or ff_cold.
   Both tilted bands now sit low (inter-stage and output), which fixed it.

Unrealistic elements
   Some mirrored choices asked for 1.2 nH series inductors and 2.8 fF
   capacitors. Every inductor is now kept under 600 pH and every capacitor
   above about 5 fF.

Lost DC block
   A wide input band with a large device capacitance turned the input series
   C into an inductor after absorption, which shorted the base (noise figure
   about 47 dB). The ``dc_block`` option makes the script refuse that.

Large stage-1 cascode
   An Nx=8 stage-1 cascode put 17.7 fF on the collector. Nx=4 gives 2 dB more
   available gain at ss_hot for about 0.3 dB more minimum noise figure.

Ripple limit of the input match
   With a 42 to 50 ohm match ratio, a 2nd-order Chebyshev input network is
   realizable only up to about 0.033 dB of ripple.

LNA attempts
   Each attempt was run with ``signoff sim signoff/downconverter.toml lna_ac
   lna_noise --corner tt,ss_hot,ss_cold,ff_cold`` on the schematic. Gains are
   into the real mixer at 75, 82 and 90 GHz.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - ss_hot gain (dB)
        - ss_hot NF (dB)
        - Worst S11 (dB)
        - Kept
      * - 0
        - first cut, 72 to 93 GHz input
        - 4.86 / 5.66 / 7.55
        - 8.97
        - -13.00
        - no
      * - 1
        - inter-stage and output re-synthesized for the cascode collectors,
          stage-1 cascode Nx=4
        - 13.70 / 14.18 / 15.49
        - 7.39
        - -11.53
        - no
      * - 2
        - attempt 1 with a lower-loss input network, 62 to 104 GHz, 0.03 dB
          ripple, against 42 ohm with 70 fF
        - 14.45 / 14.86 / 16.29
        - 6.44
        - -12.03
        - yes
      * - 3
        - attempt 2 with both tilted bands moved up
        - 12.98 / 12.94 / 15.61
        - 6.47
        - -12.47
        - no

   Attempt 3 tolerates extra capacitance on the stage-1 collector better
   (5 fF more moves the estimated ss_hot channel ripple to 2.8 dB against
   6.3 dB for attempt 2), but it gains less. When the LNA is drawn, the
   inter-stage network must be re-synthesized from the extracted collector
   capacitance.

Common-mode oscillation of the LNA
   With the second attempt in the whole channel, the gain at 82 GHz came out
   5 dB under the sum of the block figures and rose with input level. The
   LNA oscillated in common mode near 93 GHz with about 1.1 V peak to peak at
   the stage-1 outputs. Each stage's shared tail sees only the sinks'
   capacitance under the emitter inductors, which gives a negative input
   resistance in common mode. The Edwards-Sinsky factor of ``lna_ac`` sees
   the differential mode only, so it missed this. About 10 ohm of rsil with
   2 pF on each tail damps it, and the ``lna_cm`` bench now kicks the LNA in
   common mode and holds the ringing 2 ns later under a tenth of the first
   response (row ``lna_common_mode_stability``). Base stoppers on the
   cascodes and a 43 ohm damper did not suffice.

Mixer and IF chain
------------------

Mixer tail saturating at ss_cold
   The first cut left 0.48 V on the mixer tail at ss_cold, because the
   vcc-referred bias string drops more with wcs rppd at the low supply.
   quad_bias was raised to about vcc - 0.5 V and the string shortened, which
   leaves the quad about 1.0 V.

Bias sinks above 1.6 V
   Sinks whose collectors sat directly on gm_bias, on the IF amplifier's base
   bias or on the follower and IF tail nodes reached about 2 V at ff_cold.
   Series drop resistors (46 ohm and 147 ohm among them) take the excess.

Gain spread with rsil degeneration
   rsil's 3100 ppm/K and 14 % corner spread don't track the rppd loads, so
   the mixer gain spread 8 dB from ss_hot to ff_cold. rppd degeneration cut
   the spread to 5.6 dB.

IF slope
   The mixer and IF chain fell 3.7 dB from 75 to 90 GHz. 80 fF between the IF
   amplifier's emitters and a smaller IF low-pass capacitor (12 fF across the
   pair, still about 35 GHz) brought it to -1.5 dB at tt.

Peak-to-peak reading of the IF
   A peak-to-peak measure read the IF 7 % high, because the 147 GHz LO plus
   RF product rides on it. IF amplitudes are now taken by a single-frequency
   projection over a window of whole cycles (``benches/tones.tcl``).

Bias references
---------------

Beta-helper loop ringing
   The reference diode and its beta helper form a local loop whose only
   capacitance sat on the bias line. A 10 % step of the bench current
   overshot the line's final value by 39 % in a first check on the bias cell
   alone, and by 9 % at tt with the whole channel loading it. 1 pF of
   cap_cmim on each reference node makes that node the dominant pole. The
   ``bias_step`` bench now shows 1.5 % at tt and 4.1 % at ff_cold.

LO path and trim
----------------

MOS junction areas in the wrong unit
   The first DAC and comparator gave ``as`` and ``ad`` with a ``u`` suffix,
   which ngspice reads as square metres. The huge junction capacitance
   stopped the inverters switching and stalled Newton. Areas are now in
   ``p``.

Comparator kickback
   The StrongARM's input gates sat on the hold nodes and kicked them by about
   100 mV at each clock edge. The two detectors recovered differently, so
   their gap moved by 20 mV either way. A continuous NMOS preamplifier now
   sits ahead of a small StrongARM, and its always-on input pair is the
   160 fF pair of the offset budget.

Comparator hysteresis
   A NAND SR latch loaded the StrongARM's outputs differently depending on
   its state, which gave 10 to 25 mV of hysteresis. Equal inverters now drive
   a NOR latch, and decisions of 1 mV either way come out right at tt, ss_hot
   and ff_cold.

SAR double steps
   The SAR's input bridge had separate low and high thresholds (0.5 and
   0.7 V) and reads unknown while the clock passes between them, so the SAR
   took two steps on one edge and ended at code 16 with 389 mV. The bridge
   now has one threshold at 0.6 V.

LO arriving part-way through a search
   With the LO started 10 ns after reset release, the early decisions were
   low and the late ones high, so done rose at code 24 with 502 mV at the
   quad. The restart rule covered only a search with every decision low. A
   first fix checked the comparator once more on the final code, but the
   final code sits within one LSB of the threshold, so at ss_hot one seed
   read high there, restarted every time and never raised done. The check is
   now made two codes below the result, which the search already found low,
   so only a swing that grew since (an LO that arrived late) trips it. done
   rises at the 9th clock edge after reset release rather than the 8th.

DAC range
   The first LSB of 0.1375 mA gave 18.0 mV per code at ff_cold. It is now
   0.123 mA with I_min raised from 9 to 10 units (1.84 mA), so one code is
   16.2 mV on average at ff_cold. I_max/I_min is 3.08, under the plan's 3.3,
   but code 0 at ff_cold (178 mV) and code 31 at ss_hot (425 mV) meet the
   range rule.

V_CE of LO path sinks
   The lo_driver's input centre-tap sink and its drive-pair bias sink, fed
   from vcc-referred nodes, reached 1.73 and 2.02 V at ff_cold. 11 kohm and
   5.5 kohm collector resistors take the excess. DAC sinks that are switched
   off floated below 0.6 V, and 100 kohm bleeds hold them up.

Detector efficiency
   The detector's rise is 0.42 of the single-ended peak, not the 0.7 of the
   plan, so 300 mV at the quad gives 62 to 63 mV over the corners. The
   threshold det_ref_p - det_ref_n is therefore 65 mV (80 mV since the tank was retuned, below), with det_ref at 1.6 V
   for headroom.

Hold-node residue
   The residue 0.9 ns after a 16 to 8 code step was 0.85 mV at ss_hot
   against 0.5 mV. A stiff detector collector supply moved it only to
   0.77 mV, so the collector feed was not the cause. The LO swing itself was
   still about 1 % high at the decision, because the DAC bits trade base
   charge on the i_dac line and the bias reference's loop takes about 0.5 ns
   to recover it. The line's capacitor grew from 0.6 to 4.4 pF, and the
   residue is now 0.05 mV at ss_hot (``signoff sim signoff/downconverter.toml
   settle --corner ss_hot``, extracted core). About 0.2 mV of drift remains
   over the next 4 ns, from the bits' self-heating. The capacitor first sat
   inside lo_dac as a new device, which shifted every later mismatch draw,
   so it was moved to the existing capacitor in bias.

   With wcs capacitors at 85 C (``ff_wcs_hot``) the residue was still
   0.55 mV. There the LO swing and the DAC line had settled by the decision,
   and both hold nodes still lagged. The hold node settles with C_hold V_T /
   I_bleed, about 0.17 ns with 400 fF at that corner. A stiff collector
   supply moved the residue only to 0.47 mV. The hold capacitor went from
   220 to 110 fF, which leaves about 300 fF on the node with the comparator's
   gate, and the residue is 0.12 mV at ff_wcs_hot, 0.10 mV at ss_hot and
   0.27 mV at ff_cold. The droop per LO cycle rises from about 4 to 5 mV.

   ``make crossings`` then gave 0.55 mV at tt and 0.58 mV at ss_cold, and
   the CI run of the retuned quad drive with the 80 mV threshold gave
   0.93 mV at ss_hot. There the hold node has settled by the decision and
   the LO swing is flat within 0.1 %, but the main detector's base level keeps
   moving (0.5 and 0.75 mV in the next two 2 ns steps at tt) and the gap
   follows it. A run at reltol 1e-5 gave the same residue (0.543 against
   0.546 mV at tt), so the drift is not the solver's. The base is biased
   through 10 kohm behind its 100 fF coupling capacitor, and the peak base
   current of the emitter follower shifts its level with the swing, so after
   a code step the level settles with that RC and the base's own charge. The
   base resistors went from 10 to 3 kohm, which leaves the high-pass corner
   near 0.5 GHz, and the residue is 0.005 mV at ss_hot, 0.08 mV at tt,
   0.03 mV at ss_cold and 0.23 mV at ff_wcs_hot (``signoff sim ... settle``
   on the final tree, schematic LO path, extracted core).

Whole channel
-------------

Gain ripple at ff_cold
   The first sign-off run gave 4.4 dB of ripple at ff_cold, where the
   75 GHz tone came out 4 dB above the sum of the LNA and mixer block
   figures (36.0 dB against about 31.8 dB) while the other tones agreed. The
   block sum was wrong rather than the channel: ``mixer_if`` drives the
   mixer from 100 ohm, not from the LNA's output network, and loses 5 to
   8 dB in mismatch that varies with frequency. The ripple was closed on
   the extracted core by the output ladder below (1.2 dB at ff_cold).

Detector gap under mismatch
   Without mismatch the idle gap between the two detectors beyond the
   threshold is -0.09 mV at tt. The kit gives every npn13G2 instance 10 %
   area mismatch whatever its Nx, so the gap's sigma is about 3.3 mV at
   ss_hot with one follower a side, 2.5 mV with two and 1.8 mV with three.
   Sample 2 at ss_hot reads 5.14 mV against 5 mV. Two followers a side
   (135 fF coupling) and three (180 fF) closed it on the draws of the time,
   but each follower costs about 7 % of the quad swing at ss_hot, which the
   DAC range can't spare on the extracted core. Smaller base resistors cut
   the load but moved the nominal reading by -5.6 mV. None was kept, and
   the row is open until the LO driver is retuned.

Fixed samples move with the netlist
   Mismatch draws are taken in netlist order, so the drawn core's extra
   devices moved sample 2 at ss_hot from 3.6 to 5.1 mV and sample 4 from
   -6.2 to -0.7 mV with the detector unchanged.

Idle gap read after the LO arrives
   The trim bench read the idle gap at 5 ps, but at ff_cold the LO reaches
   the detector bases and det_ref_n within 5 ps. The bench now reads it at
   the operating point (0 ns).

DAC step at ff_cold
   ``make lo-sweep`` gave a largest step of 18.2 mV between neighbouring
   codes at ff_cold against the plan's 18 mV. The LSB is now 0.63 unit
   (about 114 uA) and the fixed minimum 11 units (about 2.0 mA), which cut
   every step by 7 %. On the extracted core the largest step is 14.9 mV at
   ff_cold, and 12.2 mV with the retuned quad drive (160 ohm loads, ``make
   lo-sweep``).

DAC range on the extracted core
   The drawn core's quad nets carry about 11 fF each, which costs about 21 %
   of the swing at ss_hot but only 12 % at ff_cold. Code 31 at ss_hot fell
   from 421 to 330 mV against the 400 mV row. Because of the imbalance, the
   DAC alone can't restore code 31 without pushing code 0 above 240 mV at
   ff_cold. Lowering the quad-drive tank inductors from 110 to 85 pH gave
   359 mV at code 31 with code 0 at 177 mV.

   With the channel's 10 fF drive wires on the trim benches as well (below),
   code 31 at ss_hot fell to 273 mV, because the 110 pH tank then resonated
   near 55 GHz. Sweeping the tank at ss_hot and ff_cold (``lo_codes``) showed
   that a lower inductor also narrows the spread between the corners: at
   65 pH, code 31 at ss_hot and code 0 at ff_cold were 405 and 168 mV. The
   crossing with bcs resistors at ss_hot (``ss_bcs_hot``) read 353 mV,
   because the swing per unit of tail current follows the load resistor.
   The load went from about 115 to 160 ohm (rppd 4 by 2.2 um) and the tank
   to 62 pH, which gives 478 mV at ss_hot, 405 mV at ss_bcs_hot, and code 0
   at 182 mV at ff_cold and 226 mV with wcs resistors at ff_wcs_cold (all
   schematic LO driver, extracted core). The detector's 3 kohm base
   resistors (below) load the quad a little more, and code 31 at ss_bcs_hot
   fell to 399 mV in CI. The load is now 170 ohm (rppd 4 by 2.4 um), which
   gives 414 mV at ss_bcs_hot, and code 0 at 183 mV at ff_cold and 229 mV at
   ff_wcs_cold.

Detector rise against the quad waveform
   With the 62 pH tank, the trim at ff_cold ended at 227 mV (code 4), below
   the 240 mV row, while tt and ss_hot ended at 260 and 282 mV. The main
   detector follows the larger single-ended peak, not half the differential
   peak. With the old tank the quad waveform's positive peaks were flattened
   (127 mV above the mean against 211 mV below at ff_cold, code 16), and with
   the new one they are not (204 against 201 mV), so at ff_cold the rise at
   300 mV differential grew from about 65 to 97 mV, while at ss_hot it stayed
   near 67 mV. The threshold det_ref_p - det_ref_n went from 65 to 80 mV,
   which centres the trimmed swing in its window: 260 mV at ff_cold, 298 mV
   at tt and ss_cold and 334 mV at ss_hot (``signoff sim
   signoff/downconverter.toml trim --samples 0``, schematic LO path,
   extracted core).

Trim benches without the channel's wires
   In the whole channel at ss_hot, done was still low at 18.5 ns with the
   code at 24 and 240 mV at the quad, while the trim bench at the same
   corner finished at the 9th clock. The trim benches left out the
   channel's wire loads on the drive, tail and hold nodes, so they read more
   swing per code than the channel. The trim, late-LO, settle and DAC-code
   benches now take the LO loop from one include, ``benches/lo_loop.inc``,
   with the same wire loads as ``cells/downconverter.spice``.

Trapezoidal rule in the trim
   The trapezoidal rule at reltol 5e-4 read the swing within 0.3 % of a
   reltol 1e-5 reference in a fifth of its CPU time, but stopped with
   'timestep too small' at 15.1 ns in the LO pass-through pair's npn13G2 on
   two of four mismatch samples at ss_hot, as it had at reltol 1e-3. A trim
   run that stops voids its row, so the trim uses gear at reltol 2e-4.

Drawn Gilbert core
------------------

PCell import
   With ``pypreprocessor`` on ``sys.path``, its inner package shadowed the
   one that the kit's PCell library imports ("No module named
   pypreprocessor.pypreprocessor"). Only the library's own folder and
   ``pycell4klayout-api/source/python`` go on the path.

Core under 0 dB at ss_hot
   The schematic core gave -0.95 dB from its RF pins to its IF pins at
   ss_hot with 300 mV of LO at the quad, against the 0 dB of its row. The IF
   amplifier's input costs about 1 dB of that and the 35 GHz IF pole more.
   The loads went from 100 to 125 ohm, and the IF low-pass capacitor was cut
   so that the pole stays near 35 GHz with the loads, the quad collectors and
   the drawn IF wiring (about 4 fF across the pair).

Shorts and opens while drawing
   A metal-5 IF pin crossed the other IF track and shorted the outputs, so
   the IF pins are on metal 4. Moving the LO capacitors left one RF
   capacitor's top-plate tab off its plate, and LVS found the base nets
   unmatched. The capacitor heights now follow the base strap.

DRC while drawing
   Packed transconductor halves sat 0.275 um apart and 0.30 um from the
   degeneration row (pSD.b), the base bias resistors sat too close to the
   degeneration halves (EXTB.b), and a load's via stack sat 0.15 um from a
   quad collector stack, where the cuts merged (V2.a to V4.a). The halves
   were respaced, the resistors moved down, and the loads put on the quad
   pitch.

Unnamed inner nets
   After extraction, mirrored nets came out as ``emitter``, ``emitter_``
   and so on, and probes could not find them. Text labels on those nets
   keep their schematic names.

LO swing on the extracted core
   At a fixed LO drive the quad swing fell from 305 to 256 mV, from about
   11 fF on each quad net. The ``core`` bench sizes its LO for 300 mV at the
   quad in a 0.5 ns run before it measures, and the LO tracks were spaced
   further apart (coupling from 2.3 to 1.5 fF). The DAC range is discussed
   under the LO path.

Extracted capacitance above a few fF
   The p n n p order of the quad halves spreads each IF net across a 47 um
   row (about 3 fF of track), and the p n n p transconductor needs a 32 um
   strap for its outer pair. Each RF capacitor's plate adds about 3 fF. The
   nets came out at 6 to 11 fF each. Moving the RF capacitors under the
   transconductor barely helped. The IF wiring used up the whole IF
   low-pass budget, which leaves that capacitor at the kit's smallest size.

LNA output ladder on the extracted core
   The drawn core's rf-pin and base capacitance, with the channel's 8 fF
   wire, took the mixer's input from 25 ohm with 20.2 fF to 5.56 ohm with
   40.8 fF a side at tt. The old ladder then put only about 15 ohm on stage
   2's collector, its response split into two peaks near 70 and 96 GHz, and
   an LNA, mixer and IF chain run estimated 4.6 dB of ripple at ff_cold and
   16.0 dB of lowest gain at ss_hot. The ladder was re-synthesized for the
   new load over 50 to 100 GHz with the first two reflection-zero pairs
   mirrored, which puts about 40 ohm on the collector. The channel then gave
   22.55 dB lowest gain at ss_hot and 1.20 dB ripple at ff_cold
   (``signoff sim signoff/downconverter.toml channel``, extracted core).
   The load's Q of 8.6 is above the Bode-Fano bound for that tilted band
   (the script prints 143.7 % used), so the ladder follows its target only
   near 82 GHz.

Gain into an asymmetric mixer
   ``lna_ac`` took the power into the mixer from the p side's current alone.
   The extracted core's two bases differ (3.8 against 2.7 fF to ground, 2.0
   against 1.1 fF to the emitter), so the figure misread by up to 7 dB. It
   now sums the power into both sides and includes the 8 fF wire at the
   mixer pins.

Crossed corners
---------------

Transconductor V_CE with bcs resistors
   The gap between quad_bias and gm_bias is the bias string's current
   through rppd, so it follows the sheet resistance, while the quad's V_BE
   that it must cover does not. Slow cold devices with bcs resistors left
   the transconductor 0.522 V (``signoff sim corners/crossings.toml headroom
   --corner ss_bcs_cold``), 0.554 V at ss_bcs_hot and 0.572 V at ff_cold
   moved to 85 C and 3.135 V. 0.3 kohm moved from the quad_bias resistor to
   the gap gives 0.624, 0.661 and 0.625 V. The tail keeps its V_CE at
   ss_cold, and every HBT keeps at least 0.61 V at every crossing. The cases are rows
   ``hbt_vce_min_fast_hot`` and ``crossed_corners`` ``hbt_vce_min_crossed``.

Channel model and SAR flow
--------------------------

Common-mode ringing of the LNA output at ff_cold
   The model's block runs showed 50 to 60 mV of common mode at 82 GHz on the
   mixer's input at ff_cold, in a transient of the LNA, mixer and LO driver
   wired as in the channel with no LO at all, and an AC dip of 3.5 dB at
   82 GHz in the LNA's gain. A 20 mV common-mode kick in that wiring still
   rang at 9 % of its first response after 1.5 ns at ff_cold (0.07 % at
   tt). ``lna_cm`` had tied the mixer's LO port to 50 ohm a side, where the
   same kick decays below 1e-6, so it never saw the LO driver's part in the
   loop. The output ladder's two inner shunt inductors now meet at one node
   with about 15 ohm of rsil to ground, which damps the common mode only
   (decay 8e-7 at ff_cold), and ``lna_cm`` now wires the LNA, mixer, IF
   chain, LO driver, DAC and detectors as the channel does. The LNA's gain
   at ff_cold went from 17.7 to 21.3 dB at 82 GHz and from 20.8 to 21.1 dB
   at 86 GHz, and S11 and the stability factor did not move in their
   printed digits at ff_cold and ss_hot (``signoff sim`` of ``lna_ac``). Without the tail dampers the new bench
   still reads 0.96 at ff_cold.

SAR code later than the analog loop allows
   The routed SAR (``make sar-flow``) sets its code 0.69 ns after the rising
   edge at the slow corner, 0.43 ns at typical and 0.29 ns at fast, of which
   0.33 ns is the flop alone at slow. The plan gives the DAC, the LO drive
   and the detector 0.9 ns before the comparator fires on the falling edge,
   so the code must be out 0.1 ns after the rising edge, and setup slack is
   -0.586 ns. The settle bench at ss_hot with the code step moved later
   left 1.30 mV of residue at 0.78 ns before the falling edge and 32.8 mV at
   0.38 ns, against 0.5 mV. The transistor benches hide this because the
   d_cosim bridges set the code 10 to 20 ps after the edge. Four flow
   settings are recorded in ``doc/sar_flow.rst``. A decision, settling and
   comparison fit in one 2 ns period (0.69 + 0.9 + about 0.2 ns), but not in
   the half period before the falling edge, so the fix is the clock plan:
   the comparator's clock delayed by about 0.6 ns in the clock buffer, with
   the SDC and the trim benches' code delay to match. That clock plan is
   now built (next notes), and the routed SAR meets setup at the slow
   corner.

Comparator too slow for the delayed strobe
   With the strobe delayed by about 0.55 ns at ss_hot, cmp must be valid at
   the SAR 1.85 ns after the rising edge, which leaves the comparator 0.30
   ns. The first cut took 0.73 ns for 0.5 mV at ss_hot. A wider StrongARM
   with a driven cmp output brought it to 0.41 ns at ss_hot and 0.53 ns at
   ss_cold (``signoff sim signoff/downconverter.toml comparator_timing``),
   and widening it further changed nothing at ss_cold. At ss and 1.14 V the
   preamplifier's outputs sat near 0.69 V, so the StrongARM's input pair ran
   near threshold, which is slower at -20 C. A second preamplifier stage
   (16 um by 0.25 um pair, about 2 kohm loads) lifts the StrongARM's input
   common mode to about 0.85 V and the gain to 9.5 at ss_hot and 19 at
   ss_cold, and the drain nodes of the input pair now reset through the
   latch. The decision takes 0.295 ns at ss_hot and 0.315 ns at ss_cold,
   where the latch's own devices sit at threshold and no sizing tried moved
   it by more than 4 ps. cmp is valid 1.844 and 1.846 ns after the edge,
   inside the 1.85 ns that ``flow/sar.sdc`` gives it, because the clock
   buffer's delta is 19 ps shorter at ss_cold.

Preamplifier too slow for the loop
   The two-stage preamplifier of the note above decided every case of
   ``comparator_timing``, whose inputs step by 0.5 mV 1.3 ns before the
   strobe, but in the trim at ss_hot (mismatch sample 1) the first search
   read code 16 low while the comparator's input gap had settled at
   +5.5 mV. The code had stepped from 0 at 0.70 ns after the edge, and the
   gap had come up from -54 mV. The first stage's 4 kohm loads against the
   big input pair's drains and the second stage's gates gave a time
   constant near 300 ps, so 0.5 ns after the gap crossed zero the first
   stage's output was still 12 mV the wrong way (a transient of the trim
   deck with the preamplifier's nodes saved). The whole trim at tt ended one
   code lower than before for the same reason, and every ss_hot sample
   restarted its search. In the loop the hold nodes move by tens of mV after
   each code and reach their last 0.5 mV only at the strobe, so the
   preamplifier may add almost no lag. Three changes followed. The
   preamplifier's stages now have about 1 kohm loads at higher current, for
   a time constant of about 45 ps in all and a gain of 2.6 (ss_hot) to 4.2
   (ss_cold), and pMOS devices equalize the StrongARM's nodes on each
   precharge, since at that gain the latch otherwise kept a memory of its
   last decision. The first pair is 16 um by 0.5 um, half the gate on each
   hold node; its offset sigma was not simulated. The slower decision
   (0.369 ns at ss_hot, 0.417 ns at ss_cold) is paid for by a shorter delta
   (0.424 and 0.413 ns), so cmp is still valid by 1.834 ns.
   ``comparator_timing`` now also steps its input from 50 mV the other way
   0.35 ns before the strobe, through its 250 ohm source, and counts those
   decisions.

Hold node too slow for the shorter delta
   With delta cut to about 0.42 ns at the slow corners, the code reaches
   the DAC only about 0.72 ns before the strobe, and the hold nodes had
   left 0.33 mV (ss_hot) and 0.40 mV (ss_cold) of residue after 0.86 ns
   with the 100 uA bleed. The bleed is now 200 uA a side, from two 100 uA
   units in the bias block. With the 14 kohm collector resistors kept, the
   followers saturated and the settle run stopped at its initial point, so
   they were halved to 7 kohm, which keeps their V_CE as it was. The swing at code 31 at
   ss_hot moved from 491 to 490 mV (``signoff sim`` of ``lo_codes``).

cmp deep in the SAR's logic
   With cmp at 1.85 ns, synthesis put it five gates deep in front of
   ``code[1]``, and setup slack at the slow corner was -0.713 ns. With one
   gate before each of the seven flops that take cmp, written out as cells
   for synthesis, every cmp path met, but a repair buffer between
   ``code[4]``'s flop and its pin 80 um away left -0.138 ns. Pins placed
   beside cmp and clk, with each code flop driving only its pin and one
   buffer into the logic, gave 0.0002 ns (``make sar-flow``,
   ``doc/sar_flow.rst``).

Code step timed from the bench clock
   The first settle bench on the clock plan stepped the code 0.70 ns after
   the bench's clock edge, but the plan counts from the edge at the SAR's
   port, which the clock buffer delays by about 0.1 ns. That gave the loop
   0.1 ns more than the SAR does. The step now comes from a flop clocked at
   the port, and the bench prints the code time it got.

Settling at ff_cold against the slow code time
   With the step at the SDC's due time (0.70 ns) at every corner, ff_cold
   left about 1 mV of residue, because its delta is only 0.30 ns. The
   fast corner's SAR sets its code 0.294 ns after the edge, so the slow
   pairing's due time is not what ff_cold sees. The settle bench now steps
   at the due time for the slow pairing (ss_hot, ss_cold) and at the routed
   code time of the typical and fast Liberty for tt and ff_cold, as the
   trim and channel benches' SAR does.

Trim solver setting off near the trip
   Gear at reltol 2e-4, the trim's setting in the CI of ba19604, ended
   ss_hot sample 4 at code 15 and 328.0 mV, where gear at reltol 1e-5 ends
   at code 14 and 317.8 mV. Gear damps the 65 GHz waveform at coarse steps,
   and a sample whose search passes near the trip moves by a whole code.
   The trim now runs the trapezoidal rule at reltol 5e-4 and trtol 0.5, and
   ``make solver-study`` reruns each corner's sample nearest the trip at
   reltol 1e-5: every code held and the swing stayed within 0.5 %
   (``doc/cpu_time.rst``).

Detector settling read at the 63 % point
   The first model bench took the detector's time constant from the 63 %
   point of its fall after a code step, 0.33 ns at tt. The hold node first
   slews on its bleed current and then settles much faster, so that figure
   left 5 % of a 16-to-8 step at the decision, and the model's trim at tt
   ended at code 7 where the transistors end at code 8. ``model_lo.sp`` now
   reads the residue one LO cycle long, 0.9 ns after a 31-to-16 step, and
   the time constant is the one that leaves that residue (0.18 ns at tt).
   The model then trims to code 8 at tt, as the transistor trim does.

Power into the mixer at ff_cold
   The mixer's gain took the power into its input from both sides' voltage
   and current. At ff_cold the LNA's output carries 26 mV of common mode at
   82 GHz in the transient, about half the differential tone, and the summed
   power came out negative (``signoff sim signoff/downconverter.toml model
   --corner ff_cold``). The gain now divides by the differential-mode power,
   which the quad converts, and the tests hold a common mode on top of a
   known differential power.

LNA gain with the LO port at rest
   With the LNA's gain from ``lna_ac`` (the mixer's LO port tied to 50 ohm a
   side), the model read 32.68 dB at 82 GHz and ff_cold against 36.72 dB on
   the transistors. The same LNA and mixer with the LO driver and DAC wired
   as in the channel, in a transient with no LO, delivered 22.2 dB into the
   mixer where the AC bench gave 17.7 dB. The quad drive's output sets the
   quad's base impedance, which reaches the mixer's input through the
   transconductor's collector. The LNA's gain is now an AC run inside
   ``model_chain.sp``, in the channel's wiring at the model's trim code.

Integer ratios in the parameter script
   Tcl divides two integers as integers, so ``lo_scale 150 300`` gave 0 and
   ``line_error`` rounded its result to whole steps. The tests found both,
   and the procedures now divide in floating point.

Comparator noise timing at ss_hot
   The transient that times the StrongARM's integration stopped at 400 ps,
   before its end point at 414 ps at ss_hot. It now runs for 1 ns.

Bit-4 fault against the code-31 row
   With bit 4 drawn at half its current, the swings at codes 0, 16 and 31
   at ss_hot are 166.3, 255.5 and 415.0 mV (``signoff sim`` of
   ``model_lo.sp`` with the fault's patch applied), and the model's line
   through them gives 401.6 mV at code 31. The retuned quad drive leaves
   code 31 at 487 mV on the transistors and 494 mV on the model, 87 mV over
   the 400 mV row, so half of bit 4 cannot take it under. The design is
   kept as it is. The fault stays on ``model_code31_swing`` as a listed
   miss, and the same patch is also held against ``model_dac_line``, which
   reads the line's distance from the swing at code 16. In the CI run of
   4304c0b the fault gave 401.56 mV at code 31 on the model and a line
   error of 3.26 to 3.29 steps at the four corners, against 0.11 to 0.62
   without it.
