* Two-stage cascode LNA

.subckt lna rf_p rf_n out_p out_n vcc gnd i_lna

* input networks
xin_p rf_p base1_p gnd gnd gnd lna_input
xin_n rf_n base1_n gnd gnd gnd lna_input

* stage 1 base feed
* 3k keeps its noise current small next to the 50 ohm source
xrb1_p bias_base base1_p gnd rppd w=1u l=11.3u
xrb1_n bias_base base1_n gnd rppd w=1u l=11.3u

* stage 1
* Nx=8 at 4 mA, 0.5 mA a stripe, puts the noise optimum near 50 ohm
xq1_p coll1_p base1_p emit1_p gnd npn13G2 Nx=8
xq1_n coll1_n base1_n emit1_n gnd npn13G2 Nx=8
* 30 pH degeneration lifts the input resistance onto the noise optimum
xle1_p emit1_p tail1 ind_q12 l=30p f0=82g
xle1_n emit1_n tail1 ind_q12 l=30p f0=82g
* Nx=4 cascode, half the input device: 1 mA a stripe and 9.7 fF at the collector, which
* lets the inter-stage network put 430 ohm there
xqc1_p out1_p bias_cascode coll1_p gnd npn13G2 Nx=4
xqc1_n out1_n bias_cascode coll1_n gnd npn13G2 Nx=4

* stage 1 tail, 8.2 mA
* five Nx=9 with 500/9 ohm, 182 uA a stripe as in the bias reference
xt1a tail1 i_lna te1a gnd npn13G2 Nx=9
xt1b tail1 i_lna te1b gnd npn13G2 Nx=9
xt1c tail1 i_lna te1c gnd npn13G2 Nx=9
xt1d tail1 i_lna te1d gnd npn13G2 Nx=9
xt1e tail1 i_lna te1e gnd npn13G2 Nx=9
xrt1a te1a gnd gnd rppd w=10u l=1.87u
xrt1b te1b gnd gnd rppd w=10u l=1.87u
xrt1c te1c gnd gnd rppd w=10u l=1.87u
xrt1d te1d gnd gnd rppd w=10u l=1.87u
xrt1e te1e gnd gnd rppd w=10u l=1.87u

* stage 1 tail damper
* The tail node's sink capacitance under the emitter inductors made the stage a
* common-mode oscillator near 93 GHz. About 10 ohm with 2 pF damps the tail and is
* invisible to the differential signal.
xrdamp1 tail1 damp1 gnd rsil w=4u l=5u
xcdamp1 damp1 gnd cap_cmim w=36u l=36u

* inter-stage networks, collector fed from vcc, stage 2 base from bias_base
* No collector resistor: the cascode (several kohm) drives the ladder, which presents
* about 430 ohm at the collector. A resistive termination would cost 3 dB a stage.
xis_p out1_p base2_p vcc bias_base gnd lna_interstage
xis_n out1_n base2_n vcc bias_base gnd lna_interstage

* stage 2
* Nx=4 at 5.5 mA, 1.4 mA a stripe, near peak fT and with a high-Q input for the inter-stage ladder
xq2_p coll2_p base2_p emit2_p gnd npn13G2 Nx=4
xq2_n coll2_n base2_n emit2_n gnd npn13G2 Nx=4
* 10 pH degeneration for stability margin
xle2_p emit2_p tail2 ind_q12 l=10p f0=82g
xle2_n emit2_n tail2 ind_q12 l=10p f0=82g
xqc2_p out2_p bias_cascode coll2_p gnd npn13G2 Nx=4
xqc2_n out2_n bias_cascode coll2_n gnd npn13G2 Nx=4

* stage 2 tail, 11.5 mA
* seven Nx=9 with 500/9 ohm
xt2a tail2 i_lna te2a gnd npn13G2 Nx=9
xt2b tail2 i_lna te2b gnd npn13G2 Nx=9
xt2c tail2 i_lna te2c gnd npn13G2 Nx=9
xt2d tail2 i_lna te2d gnd npn13G2 Nx=9
xt2e tail2 i_lna te2e gnd npn13G2 Nx=9
xt2f tail2 i_lna te2f gnd npn13G2 Nx=9
xt2g tail2 i_lna te2g gnd npn13G2 Nx=9
xrt2a te2a gnd gnd rppd w=10u l=1.87u
xrt2b te2b gnd gnd rppd w=10u l=1.87u
xrt2c te2c gnd gnd rppd w=10u l=1.87u
xrt2d te2d gnd gnd rppd w=10u l=1.87u
xrt2e te2e gnd gnd rppd w=10u l=1.87u
xrt2f te2f gnd gnd rppd w=10u l=1.87u
xrt2g te2g gnd gnd rppd w=10u l=1.87u

* stage 2 tail damper, as for stage 1
xrdamp2 tail2 damp2 gnd rsil w=4u l=5u
xcdamp2 damp2 gnd cap_cmim w=36u l=36u

* output networks into the mixer, about 65 ohm at the collector
xout_p out2_p out_p vcc out_return gnd lna_output
xout_n out2_n out_n vcc out_return gnd lna_output

* output common-mode damper
* The two inner shunt inductors meet here, so the differential signal sees a virtual
* ground. With the LO driver on the quad, the output's common mode rang near 82 GHz at
* ff_cold with a Q over 100 when they were grounded. About 15 ohm damps it.
xrdamp_out out_return gnd gnd rsil w=4u l=7.5u

* bias divider, 0.6 mA
* vcc-referred taps near 2.8 V (cascode) and 1.85 V (bases), which keep the tail
* sinks above 0.6 V at ss_cold
xrdiv_top vcc bias_cascode gnd rppd w=1u l=3.07u
xrdiv_mid bias_cascode bias_base gnd rppd w=1u l=5.54u
xrdiv_bot bias_base gnd gnd rppd w=1u l=11.73u
* 2 pF each holds the taps at AC ground
xcdiv_cascode bias_cascode gnd cap_cmim w=36u l=36u
xcdiv_base bias_base gnd cap_cmim w=36u l=36u

* wire loads
xw1_p out1_p gnd cparasitic c=5f
xw1_n out1_n gnd cparasitic c=5f
xw2_p out2_p gnd cparasitic c=5f
xw2_n out2_n gnd cparasitic c=5f
.ends lna
