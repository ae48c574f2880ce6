* IF output driver

.subckt if_driver in_p in_n if_p if_n vcc gnd i_if

* followers
* Nx=4 at 6 mA, 1.5 mA a stripe, low output resistance into 50 ohm a side
xfollow_p vcc in_p if_p gnd npn13G2 Nx=4
xfollow_n vcc in_n if_n gnd npn13G2 Nx=4

* sink split
* 147 ohm takes 0.85 V off each sink so its V_CE stays within 0.6 to 1.6 V
xrdrop_p if_p sink_p gnd rppd w=4u l=2u
xrdrop_n if_n sink_n gnd rppd w=4u l=2u

* sinks
* three Nx=10 at 2 mA a side, 500/11 ohm each, near the bias reference density
xsink_p1 sink_p i_if sink_emit_p1 gnd npn13G2 Nx=10
xsink_p2 sink_p i_if sink_emit_p2 gnd npn13G2 Nx=10
xsink_p3 sink_p i_if sink_emit_p3 gnd npn13G2 Nx=10
xsink_n1 sink_n i_if sink_emit_n1 gnd npn13G2 Nx=10
xsink_n2 sink_n i_if sink_emit_n2 gnd npn13G2 Nx=10
xsink_n3 sink_n i_if sink_emit_n3 gnd npn13G2 Nx=10
xrsink_p1 sink_emit_p1 gnd gnd rppd w=10u l=1.48u
xrsink_p2 sink_emit_p2 gnd gnd rppd w=10u l=1.48u
xrsink_p3 sink_emit_p3 gnd gnd rppd w=10u l=1.48u
xrsink_n1 sink_emit_n1 gnd gnd rppd w=10u l=1.48u
xrsink_n2 sink_emit_n2 gnd gnd rppd w=10u l=1.48u
xrsink_n3 sink_emit_n3 gnd gnd rppd w=10u l=1.48u

* wire loads
* the output runs to the pads
xwif_p if_p gnd cparasitic c=10f
xwif_n if_n gnd cparasitic c=10f
.ends if_driver
