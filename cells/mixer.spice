* Gilbert mixer with bias and IF low-pass

.subckt mixer rf_p rf_n lo_p lo_n quad_p quad_n if_p if_n vcc gnd i_mix
xcore rf_p rf_n lo_p lo_n quad_p quad_n if_p if_n vcc gnd i_mix gm_bias quad_bias gilbert_core

* bias string
* One sink feeds quad_bias and gm_bias from vcc, so the quad and transconductor
* collectors follow vcc and the tail takes the supply spread.
* Nx=2 with 250 ohm sinks twice the reference current so the stage base currents shift the taps little
xbias bias_coll i_mix bias_emit gnd npn13G2 Nx=2
xrbias_emit bias_emit gnd gnd rppd w=2u l=1.67u
* 1.05k sets quad_bias about 0.4 V below vcc
xrquad vcc quad_bias gnd rppd w=1u l=3.68u
* 2.3k more puts gm_bias where the tail keeps 0.6 V at ss_cold. The gap between the
* taps follows the sheet resistance, so it is sized for bcs resistors with slow
* devices at -20 C, where the transconductor has the least V_CE.
xrgm quad_bias gm_bias gnd rppd w=1u l=8.76u
* 2.5k keeps the sink V_CE near 0.9 V
xrsplit gm_bias bias_coll gnd rppd w=1u l=9.4u

* bias decoupling
* 2 pF to vcc keeps both taps vcc-referred at the LO and RF
xcquad quad_bias vcc cap_cmim w=36u l=36u
xcgm gm_bias vcc cap_cmim w=36u l=36u

* IF low-pass
* The pole near 35 GHz comes from the 125 ohm loads, the quad collectors and the drawn core's own
* IF wiring (about 4 fF across the pair when extracted), which leaves the kit's smallest capacitor.
xcif if_p if_n cap_cmim w=1.14u l=1.14u

* wire loads
* short runs to the IF amplifier and to the detector taps
xwif_p if_p gnd cparasitic c=5f
xwif_n if_n gnd cparasitic c=5f
xwquad_p quad_p gnd cparasitic c=5f
xwquad_n quad_n gnd cparasitic c=5f
.ends mixer
