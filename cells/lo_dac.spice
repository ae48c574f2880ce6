* LO tail current DAC

* One unit is a 1x npn13G2 at the i_dac line's 182 uA with 500 ohm of emitter
* degeneration, of which 8 um of nMOS switch supplies about 85 ohm. Every switch
* is scaled with its weight so the binary ratios hold as its on-resistance moves.
* The LSB is 0.63 unit (about 114 uA) and the fixed minimum 11 units (about 2.0 mA),
* which holds one code below 18 mV at ff_cold with about 1 mV to spare, code 0
* below 240 mV at ff_cold and code 31 above 400 mV at ss_hot with the quad load
* of the mixer.
* The bits run at 0.84 of the unit density, with degeneration lengthened to match.
.subckt lo_dac tail code4 code3 code2 code1 code0 vcc vdd_logic gnd i_dac

* fixed minimum, 11 units
xqmin tail i_dac emin gnd npn13G2 Nx=11
xremin emin smin gnd rppd w=13.2u l=1.65u
* always-on switch keeps the minimum's degeneration tracking the bits
xmmin smin vdd_logic gnd gnd sg13_lv_nmos w=88u l=0.13u ng=22 as=14.96p ad=14.96p ps=106u pd=106u

* bit 4, 10 units as two halves
xq4a tail i_dac e4a gnd npn13G2 Nx=6
xre4a e4a s4a gnd rppd w=8u l=2.5u
xm4a s4a g4 gnd gnd sg13_lv_nmos w=48u l=0.13u ng=12 as=8.2p ad=8.2p ps=58u pd=58u
xq4b tail i_dac e4b gnd npn13G2 Nx=6
xre4b e4b s4b gnd rppd w=8u l=2.5u
xm4b s4b g4 gnd gnd sg13_lv_nmos w=48u l=0.13u ng=12 as=8.2p ad=8.2p ps=58u pd=58u

* bit 3, 5 units
xq3 tail i_dac e3 gnd npn13G2 Nx=6
xre3 e3 s3 gnd rppd w=8u l=2.5u
xm3 s3 g3 gnd gnd sg13_lv_nmos w=48u l=0.13u ng=12 as=8.2p ad=8.2p ps=58u pd=58u

* bit 2, 2.5 units
xq2 tail i_dac e2 gnd npn13G2 Nx=3
xre2 e2 s2 gnd rppd w=4u l=2.5u
xm2 s2 g2 gnd gnd sg13_lv_nmos w=24u l=0.13u ng=6 as=4.1p ad=4.1p ps=29u pd=29u

* bit 1, 1.26 units
* Nx=2 at 0.63 of the line's density, so its V_BE is 12 mV low and the degeneration takes it
xq1 tail i_dac e1 gnd npn13G2 Nx=2
xre1 e1 s1 gnd rppd w=2u l=2.76u
xm1 s1 g1 gnd gnd sg13_lv_nmos w=12u l=0.13u ng=4 as=2.1p ad=2.1p ps=15u pd=15u

* bit 0, 0.63 unit
xq0 tail i_dac e0 gnd npn13G2 Nx=1
xre0 e0 s0 gnd rppd w=1u l=2.76u
xm0 s0 g0 gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.1p ad=1.1p ps=8u pd=8u

* off-state bleeds
* 100k keeps a few uA in each switched-off sink, so its emitter cannot float up into saturation
xrl4a s4a gnd gnd rppd w=0.5u l=192u
xrl4b s4b gnd gnd rppd w=0.5u l=192u
xrl3 s3 gnd gnd rppd w=0.5u l=192u
xrl2 s2 gnd gnd rppd w=0.5u l=192u
xrl1 s1 gnd gnd rppd w=0.5u l=192u
xrl0 s0 gnd gnd rppd w=0.5u l=192u

* code buffers, two inverters so a high code bit turns its sink on
xbn4 b4 code4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp4 b4 code4 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn4 g4 b4 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.7p ps=5u pd=5u
xdp4 g4 b4 vdd_logic vdd_logic sg13_lv_pmos w=8u l=0.13u ng=4 as=1.4p ad=1.4p ps=10u pd=10u

xbn3 b3 code3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp3 b3 code3 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn3 g3 b3 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.7p ps=5u pd=5u
xdp3 g3 b3 vdd_logic vdd_logic sg13_lv_pmos w=8u l=0.13u ng=4 as=1.4p ad=1.4p ps=10u pd=10u

xbn2 b2 code2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp2 b2 code2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn2 g2 b2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.7p ps=5u pd=5u
xdp2 g2 b2 vdd_logic vdd_logic sg13_lv_pmos w=8u l=0.13u ng=4 as=1.4p ad=1.4p ps=10u pd=10u

xbn1 b1 code1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp1 b1 code1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn1 g1 b1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.7p ps=5u pd=5u
xdp1 g1 b1 vdd_logic vdd_logic sg13_lv_pmos w=8u l=0.13u ng=4 as=1.4p ad=1.4p ps=10u pd=10u

xbn0 b0 code0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp0 b0 code0 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn0 g0 b0 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.7p ps=5u pd=5u
xdp0 g0 b0 vdd_logic vdd_logic sg13_lv_pmos w=8u l=0.13u ng=4 as=1.4p ad=1.4p ps=10u pd=10u

* tail wiring to the quad-drive pair
xwt tail gnd cparasitic c=20f
.ends lo_dac
