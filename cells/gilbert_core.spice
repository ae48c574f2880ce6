* Gilbert mixer core

.subckt gilbert_core rf_p rf_n lo_p lo_n quad_p quad_n if_p if_n vcc gnd tail_bias gm_bias quad_bias

* rf coupling and transconductor bias
* 250 fF is a short at 82 GHz next to the base impedance and stays small for the output ladder.
* Top plate on the base, so the bottom plate's substrate load sits on the driven pin.
xcrf_p gm_base_p rf_p cap_cmim w=18u l=9.245u
xcrf_n gm_base_n rf_n cap_cmim w=18u l=9.245u
* 2k keeps the bias feed well above the base impedance at 82 GHz
xrgm_p gm_bias gm_base_p gnd rppd w=1u l=7.4u
xrgm_n gm_bias gm_base_n gnd rppd w=1u l=7.4u

* transconductor, two halves a side in the order p1 n1 n2 p2
* Nx=4 a side at 4 mA, 1 mA a stripe, near peak fT with little input capacitance
xgm_p1 gm_coll_p gm_base_p gm_emit_p1 gnd npn13G2 Nx=2
xgm_n1 gm_coll_n gm_base_n gm_emit_n1 gnd npn13G2 Nx=2
xgm_n2 gm_coll_n gm_base_n gm_emit_n2 gnd npn13G2 Nx=2
xgm_p2 gm_coll_p gm_base_p gm_emit_p2 gnd npn13G2 Nx=2
* 25 ohm each side (50 ohm a half) gives about 100 mV differential peak of linear input. rppd
* rather than rsil, so the gain follows the ratio to the rppd loads over corners.
xrdeg_p1 gm_emit_p1 tail gnd rppd w=5u l=0.69u
xrdeg_n1 gm_emit_n1 tail gnd rppd w=5u l=0.69u
xrdeg_n2 gm_emit_n2 tail gnd rppd w=5u l=0.69u
xrdeg_p2 gm_emit_p2 tail gnd rppd w=5u l=0.69u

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
* 300 fF passes the 65 GHz drive with little loss into the quad bases, top plate on the base
xclo_p quad_p lo_p cap_cmim w=18u l=11.045u
xclo_n quad_n lo_n cap_cmim w=18u l=11.045u
* 2k isolates quad_bias from the LO
xrquad_p quad_bias quad_p gnd rppd w=1u l=7.4u
xrquad_n quad_bias quad_n gnd rppd w=1u l=7.4u

* switching quad, each device as two halves in the row order 1 2 3 4 4 3 2 1
* Nx=2 each, 2 mA a stripe when conducting the whole side current, at peak fT
xquad1a if_p quad_p gm_coll_p gnd npn13G2 Nx=1
xquad2a if_n quad_n gm_coll_p gnd npn13G2 Nx=1
xquad3a if_p quad_n gm_coll_n gnd npn13G2 Nx=1
xquad4a if_n quad_p gm_coll_n gnd npn13G2 Nx=1
xquad4b if_n quad_p gm_coll_n gnd npn13G2 Nx=1
xquad3b if_p quad_n gm_coll_n gnd npn13G2 Nx=1
xquad2b if_n quad_n gm_coll_p gnd npn13G2 Nx=1
xquad1b if_p quad_p gm_coll_p gnd npn13G2 Nx=1

* loads
* 125 ohm drops 0.5 V at 4 mA, which the quad headroom allows. The gain it adds
* keeps the drawn core above 0 dB at ss_hot.
xrload_p vcc if_p gnd rppd w=4u l=1.65u
xrload_n vcc if_n gnd rppd w=4u l=1.65u
.ends gilbert_core
