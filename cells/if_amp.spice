* IF amplifier

.subckt if_amp in_p in_n out_p out_n vcc gnd i_if

* input coupling
* 500 fF and 2k put the high-pass corner near 160 MHz, far below 10 GHz
xcin_p in_p base_p cap_cmim w=18.3u l=18.3u
xcin_n in_n base_n cap_cmim w=18.3u l=18.3u
xrbase_p base_bias base_p gnd rppd w=1u l=7.4u
xrbase_n base_bias base_n gnd rppd w=1u l=7.4u

* base bias
* vcc-referred, so the pair V_CE stays near 1.25 V at every supply
* Nx=2 with 250 ohm sinks twice the reference current, well above the pair base current
xbias bias_coll i_if bias_emit gnd npn13G2 Nx=2
xrbias_emit bias_emit gnd gnd rppd w=2u l=1.67u
* 2k sets base_bias about 0.75 V below vcc
xrbias vcc base_bias gnd rppd w=1u l=7.6u
* 4k keeps the sink V_CE near 1 V
xrsplit base_bias bias_coll gnd rppd w=1u l=15.1u
* 2 pF to vcc holds the bias quiet at the IF
xcbias base_bias vcc cap_cmim w=36u l=36u

* pair
* Nx=2 at 4 mA, 2 mA a stripe at peak fT and little load on the mixer output
xamp_p out_n base_p emit_p gnd npn13G2 Nx=2
xamp_n out_p base_n emit_n gnd npn13G2 Nx=2
* 40 ohm each side sets the gain, rppd like the loads so the ratio holds over corners
xrdeg_p emit_p tail gnd rppd w=10u l=1.27u
xrdeg_n emit_n tail gnd rppd w=10u l=1.27u
* 80 fF across the emitters lifts the gain toward 25 GHz against the mixer's IF pole
xcpeak emit_p emit_n cap_cmim w=7.3u l=7.3u

* loads
* 100 ohm drops 0.4 V at 4 mA and puts the output pole well above 25 GHz
xrload_p vcc out_p gnd rppd w=4u l=1.3u
xrload_n vcc out_n gnd rppd w=4u l=1.3u

* tail
* 46 ohm takes 0.37 V off the sink so its V_CE stays below 1.6 V at ff_cold
xrdrop tail sink gnd rppd w=10u l=1.5u
* four Nx=10 at 2 mA, 500/11 ohm each, near the bias reference density
xtail1 sink i_if tail_emit1 gnd npn13G2 Nx=10
xtail2 sink i_if tail_emit2 gnd npn13G2 Nx=10
xtail3 sink i_if tail_emit3 gnd npn13G2 Nx=10
xtail4 sink i_if tail_emit4 gnd npn13G2 Nx=10
xrtail1 tail_emit1 gnd gnd rppd w=10u l=1.48u
xrtail2 tail_emit2 gnd gnd rppd w=10u l=1.48u
xrtail3 tail_emit3 gnd gnd rppd w=10u l=1.48u
xrtail4 tail_emit4 gnd gnd rppd w=10u l=1.48u

* wire loads
* short runs to the followers
xwout_p out_p gnd cparasitic c=5f
xwout_n out_n gnd cparasitic c=5f
.ends if_amp
