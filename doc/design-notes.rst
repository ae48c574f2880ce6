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

Noise at ss_hot
   The noise figure is 8.97 dB at ss_hot against 8.5 dB. The Q = 12 input
   inductors cost about 1.5 dB (7.47 dB with them lossless), and stage 2 and
   the mixer weigh more at ss_hot's lower gain. Moving current into stage 1
   (2 x 4.9 mA) reached only 8.76 dB. This row is open.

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
