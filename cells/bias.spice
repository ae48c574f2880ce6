* Bias references

* The bias lines i_lna, i_mix, i_if, i_lo and i_dac carry V_BE + 100 mV of a
* 1x npn13G2 at the bench current, so a block's own npn13G2 sinks with matched
* emitter degeneration mirror it. i_det_main and i_det_replica are collector sinks.
.subckt bias ib_rf ib_lo i_lna i_mix i_if i_lo i_dac i_det_main i_det_replica vcc gnd

* rf reference
* 3.6k in the collector keeps the diode's V_CE near 1 V under the two-V_BE helper
xref_rf cref_rf brf eref_rf gnd npn13G2 Nx=1
xrc_rf ib_rf cref_rf gnd rppd w=1u l=13.7u
xre_rf eref_rf gnd gnd rppd w=1u l=1.67u
* 3.4k from vcc holds the helper below 1.6 V at ff_cold and above 0.6 V at ss_cold
xhelp_rf chelp_rf ib_rf brf gnd npn13G2 Nx=1
xrch_rf vcc chelp_rf gnd rppd w=1u l=13u
xbleed_rf brf gnd gnd rppd w=1u l=10.3u
xcb_rf brf gnd cap_cmim w=20u l=20u
* 1 pF on the reference node makes it the loop's dominant pole, so a current step settles without overshoot
xcc_rf ib_rf gnd cap_cmim w=18u l=36u

* rf lines
* 200 ohm and 0.6 pF isolate each block's line
xr_lna brf i_lna gnd rppd w=2u l=1.37u
xc_lna i_lna gnd cap_cmim w=20u l=20u
xr_mix brf i_mix gnd rppd w=2u l=1.37u
xc_mix i_mix gnd cap_cmim w=20u l=20u
xr_if brf i_if gnd rppd w=2u l=1.37u
xc_if i_if gnd cap_cmim w=20u l=20u

* lo reference
xref_lo cref_lo blo eref_lo gnd npn13G2 Nx=1
xrc_lo ib_lo cref_lo gnd rppd w=1u l=13.7u
xre_lo eref_lo gnd gnd rppd w=1u l=1.67u
xhelp_lo chelp_lo ib_lo blo gnd npn13G2 Nx=1
xrch_lo vcc chelp_lo gnd rppd w=1u l=13u
xbleed_lo blo gnd gnd rppd w=1u l=10.3u
xcb_lo blo gnd cap_cmim w=20u l=20u
xcc_lo ib_lo gnd cap_cmim w=18u l=36u

* lo lines
xr_lo blo i_lo gnd rppd w=2u l=1.37u
xc_lo i_lo gnd cap_cmim w=20u l=20u
xr_dac blo i_dac gnd rppd w=2u l=1.37u
* A DAC code step trades base charge between the bits. 4.4 pF holds the line within about
* 0.1 mV, where the reference's own loop would take 0.5 ns to recover it.
xc_dac i_dac gnd cap_cmim w=54u l=54u

* detector bleed pair
* 200 uA each from two 100 uA units a side, adjacent 1x devices with equal degeneration for
* matched droop, in the order main replica replica main
xdet_main_a i_det_main blo edet_main_a gnd npn13G2 Nx=1
xre_det_main_a edet_main_a gnd gnd rppd w=1u l=3.8u
xdet_replica_a i_det_replica blo edet_replica_a gnd npn13G2 Nx=1
xre_det_replica_a edet_replica_a gnd gnd rppd w=1u l=3.8u
xdet_replica_b i_det_replica blo edet_replica_b gnd npn13G2 Nx=1
xre_det_replica_b edet_replica_b gnd gnd rppd w=1u l=3.8u
xdet_main_b i_det_main blo edet_main_b gnd npn13G2 Nx=1
xre_det_main_b edet_main_b gnd gnd rppd w=1u l=3.8u

* line wiring
xw_rf brf gnd cparasitic c=20f
xw_lo blo gnd cparasitic c=20f
.ends bias
