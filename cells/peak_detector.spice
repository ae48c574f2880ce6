* LO peak detector

.subckt peak_detector in_p in_n out vcc gnd base_bias bleed

* input coupling
* 100 fF against about 10 fF of base keeps 0.9 of the swing
xcc_p in_p base_p cap_cmim w=8.2u l=8.2u
xcc_n in_n base_n cap_cmim w=8.2u l=8.2u
xwc_p base_p gnd cparasitic c=5f
xwc_n base_n gnd cparasitic c=5f

* base bias
* 3k lets the base level follow a code step within 0.3 ns; the peak base current shifts it,
* and 10k left a drift that settled over about 3 ns, after the comparator's decision
xrb_p base_bias base_p gnd rppd w=1u l=11.4u
xrb_n base_bias base_n gnd rppd w=1u l=11.4u

* full-wave emitter followers
* 1x units, so the 200 uA bleed stays near peak density only in the conduction pulses
xq_p col base_p out gnd npn13G2 Nx=1
xq_n col base_n out gnd npn13G2 Nx=1

* collector supply
* 7k drops 1.4 V at the 200 uA average, so V_CE stays below 1.6 V at ff_cold
xrc vcc col gnd rppd w=1u l=26.8u
* 1 pF holds the collector through the conduction pulses
xcc col gnd cap_cmim w=26u l=26u

* hold node
* 110 fF plus the comparator's 80 fF gate and the emitters make about 220 fF, which the
* 200 uA bleed slews at about 0.9 V/ns, so the node settles before the delayed strobe
xch out gnd cap_cmim w=8.5u l=8.5u
xwo out gnd cparasitic c=5f
* 10 ohm link to the bleed sink, which sits in the bias block
xrl out bleed gnd rsil w=2u l=2.6u
.ends peak_detector
