* Gilbert mixer core

.subckt gilbert_core rf_p rf_n lo_p lo_n quad_p quad_n if_p if_n vcc gnd tail_bias gm_bias quad_bias

* rf coupling and transconductor bias
* 250 fF is a short at 82 GHz next to the base impedance and stays small for the output ladder
xcrf_p rf_p gm_base_p cap_cmim w=12.9u l=12.9u
xcrf_n rf_n gm_base_n cap_cmim w=12.9u l=12.9u
* 2k keeps the bias feed well above the base impedance at 82 GHz
xrgm_p gm_bias gm_base_p gnd rppd w=1u l=7.4u
xrgm_n gm_bias gm_base_n gnd rppd w=1u l=7.4u

* transconductor
* Nx=4 at 4 mA, 1 mA a stripe, near peak fT with little input capacitance
xgm_p gm_coll_p gm_base_p gm_emit_p gnd npn13G2 Nx=4
xgm_n gm_coll_n gm_base_n gm_emit_n gnd npn13G2 Nx=4
* 25 ohm each side gives about 100 mV differential peak of linear input. rppd
* rather than rsil, so the gain follows the ratio to the rppd loads over corners.
xrdeg_p gm_emit_p tail gnd rppd w=10u l=0.69u
xrdeg_n gm_emit_n tail gnd rppd w=10u l=0.69u

* tail
* four Nx=10 at 2 mA, 500/11 ohm each, so every stripe runs near the bias reference density
xtail1 tail tail_bias tail_emit1 gnd npn13G2 Nx=10
xtail2 tail tail_bias tail_emit2 gnd npn13G2 Nx=10
xtail3 tail tail_bias tail_emit3 gnd npn13G2 Nx=10
xtail4 tail tail_bias tail_emit4 gnd npn13G2 Nx=10
xrtail1 tail_emit1 gnd gnd rppd w=10u l=1.48u
xrtail2 tail_emit2 gnd gnd rppd w=10u l=1.48u
xrtail3 tail_emit3 gnd gnd rppd w=10u l=1.48u
xrtail4 tail_emit4 gnd gnd rppd w=10u l=1.48u

* lo coupling and quad bias
* 300 fF passes the 65 GHz drive with little loss into the quad bases
xclo_p lo_p quad_p cap_cmim w=14.1u l=14.1u
xclo_n lo_n quad_n cap_cmim w=14.1u l=14.1u
* 2k isolates quad_bias from the LO
xrquad_p quad_bias quad_p gnd rppd w=1u l=7.4u
xrquad_n quad_bias quad_n gnd rppd w=1u l=7.4u

* switching quad
* Nx=2 each, 2 mA a stripe when conducting the whole side current, at peak fT
xquad1 if_p quad_p gm_coll_p gnd npn13G2 Nx=2
xquad2 if_n quad_n gm_coll_p gnd npn13G2 Nx=2
xquad3 if_p quad_n gm_coll_n gnd npn13G2 Nx=2
xquad4 if_n quad_p gm_coll_n gnd npn13G2 Nx=2

* loads
* 100 ohm drops 0.4 V at 4 mA, within the stack budget
xrload_p vcc if_p gnd rppd w=4u l=1.3u
xrload_n vcc if_n gnd rppd w=4u l=1.3u
.ends gilbert_core
