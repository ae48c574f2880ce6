* Clock buffer

.subckt clock_buffer clk_in clk clkb vdd_logic gnd

* input stage
* small gate, so the 50 ohm source sees a few fF
xn1 a clk_in gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 a clk_in vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* true clock to the SAR
* 2 um drives the bridge input and wiring with 15 ps edges
xn2 clk a gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 clk a vdd_logic vdd_logic sg13_lv_pmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6u pd=6u

* inverted clock to the comparator
* two stages, the last sized for the tail and four precharge gates
xn3 b a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 b a vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4 clkb b gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=0.7p ad=0.7p ps=5u pd=5u
xp4 clkb b vdd_logic vdd_logic sg13_lv_pmos w=6u l=0.13u ng=2 as=1.4p ad=1.4p ps=9u pd=9u

* output wiring
xwc clk gnd cparasitic c=10f
xwcb clkb gnd cparasitic c=10f
.ends clock_buffer
