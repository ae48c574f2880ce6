* Clock buffer

.subckt clock_buffer clk_in clk clkb vdd_logic gnd

* input stage
* small gate, so the 50 ohm source sees a few fF
xn1 a clk_in gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 a clk_in vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* true clock to the SAR
* 2 um drives the SAR's clock port and wiring with 15 ps edges
xn2 clk a gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 clk a vdd_logic vdd_logic sg13_lv_pmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6u pd=6u

* strobe delay, four loaded inverters
* Each 0.5/1 um inverter drives a 1 um by 0.23 um nMOS gate to gnd and a pMOS gate to
* vdd_logic (about 6 fF together), about 90 ps a stage at ss_hot. The pair keeps the load
* near its inversion value over the whole swing, and since the load is gate oxide driven by
* logic devices the delay follows the SAR's own speed over process and temperature.
* The first stage is the only load this branch puts on a, so clk stays fast.
xnd1 delay1 a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd1 delay1 a vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn1 gnd delay1 gnd gnd sg13_lv_nmos w=1u l=0.23u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp1 vdd_logic delay1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.23u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd2 delay2 delay1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd2 delay2 delay1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn2 gnd delay2 gnd gnd sg13_lv_nmos w=1u l=0.23u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp2 vdd_logic delay2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.23u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd3 delay3 delay2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd3 delay3 delay2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn3 gnd delay3 gnd gnd sg13_lv_nmos w=1u l=0.23u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp3 vdd_logic delay3 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.23u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd4 delay4 delay3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd4 delay4 delay3 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn4 gnd delay4 gnd gnd sg13_lv_nmos w=1u l=0.23u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp4 vdd_logic delay4 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.23u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* strobe to the comparator
* The last stage drives the 24 um tail gate, six precharge and equalizer gates and wiring with
* edges of about 80 ps at ss_hot, because the tail turns on no faster than clkb rises.
xn3 b delay4 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp3 b delay4 vdd_logic vdd_logic sg13_lv_pmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6u pd=6u
xn4 clkb b gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.4p ad=1.4p ps=9u pd=9u
xp4 clkb b vdd_logic vdd_logic sg13_lv_pmos w=12u l=0.13u ng=4 as=2.1p ad=2.1p ps=15u pd=15u

* output wiring
xwc clk gnd cparasitic c=10f
xwcb clkb gnd cparasitic c=10f
.ends clock_buffer
