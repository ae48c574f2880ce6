* StrongARM comparator with held output

* A continuous preamplifier sits between the detectors and the StrongARM. Switched
* input gates would pump their channel charge into the hold nodes at every
* clock edge (about 100 mV), and the two detectors recover from it differently.
.subckt comparator inp inn clkb out vdd_logic gnd

* preamplifier input pair
* 16 um by 0.5 um, half the gate of the 32 um pair, so a 50 mV step on the 250 ohm hold node
* settles about 0.13 ns sooner. Its offset sigma is not measured (datasheet, Trim).
xma1 first_n inp pre_tail gnd sg13_lv_nmos w=16u l=0.5u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u
xma2 first_p inn pre_tail gnd sg13_lv_nmos w=16u l=0.5u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u
* triode tail, about 530 uA at ss_hot and 770 uA at tt
xmat pre_tail vdd_logic gnd gnd sg13_lv_nmos w=10u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1 kohm loads for a 22 to 27 ps first stage, gain about 1.8 to 2.8
xrpa_n vdd_logic first_n gnd rppd w=2u l=7.5u
xrpa_p vdd_logic first_p gnd rppd w=2u l=7.5u

* second preamplifier stage
* It lifts the StrongARM's gates to about 1.0 V. 1.2 kohm loads at about 100 to 140 uA a side
* give a total gain of 2.6 at ss_hot and 4.2 at ss_cold with a time constant near 45 ps.
xmb1 pre_n first_p second_tail gnd sg13_lv_nmos w=8u l=0.13u ng=1 as=0.5p ad=0.5p ps=5u pd=5u
xmb2 pre_p first_n second_tail gnd sg13_lv_nmos w=8u l=0.13u ng=1 as=0.5p ad=0.5p ps=5u pd=5u
xmbt second_tail vdd_logic gnd gnd sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrpb_n vdd_logic pre_n gnd rppd w=2u l=9u
xrpb_p vdd_logic pre_p gnd rppd w=2u l=9u

* clocked tail
* 24 um turns on within the strobe's edge
xmt tail clkb gnd gnd sg13_lv_nmos w=24u l=0.13u ng=4 as=2.6p ad=2.6p ps=16u pd=16u

* StrongARM input pair, after both preamplifier stages
* 16 um by 0.13 um integrates fast
xm1 d1 pre_p tail gnd sg13_lv_nmos w=16u l=0.13u ng=4 as=1.7p ad=1.7p ps=12u pd=12u
xm2 d2 pre_n tail gnd sg13_lv_nmos w=16u l=0.13u ng=4 as=1.7p ad=1.7p ps=12u pd=12u

* cross-coupled latch
* Regeneration runs near the latch's trip point (about 0.55 V), where the time constant is
* about 45 ps at ss_hot whatever the width, so the latch stays near its own load.
xm3 outn outp d1 gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6u pd=6u
xm4 outp outn d2 gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6u pd=6u
xm5 outn outp vdd_logic vdd_logic sg13_lv_pmos w=3u l=0.13u ng=2 as=0.7p ad=0.7p ps=5u pd=5u
xm6 outp outn vdd_logic vdd_logic sg13_lv_pmos w=3u l=0.13u ng=2 as=0.7p ad=0.7p ps=5u pd=5u

* precharge and equalize while clkb is low
* d1 and d2 are precharged to vdd_logic. Left to charge through xm3 and xm4, they crept up
* in subthreshold, about 30 mV apart after a 50 mV input step and still 2 mV apart at the
* strobe, which turned the next decision. The precharge costs about 7 ps of decision time at ss_hot.
xp1 outn clkb vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 outp clkb vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpe d1 clkb d2 vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd1 d1 clkb vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd2 d2 clkb vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpo outn clkb outp vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set and reset detectors
* Equal loads on outp and outn, so the latch cannot favour the last decision. The pMOS is
* weaker than the nMOS, so both outputs stay low while the latch's common mode dips to
* about 0.55 V, which keeps a held decision from glitching.
xni1 set outn gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi1 set outn vdd_logic vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xni2 reset outp gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi2 reset outp vdd_logic vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* Only the falling setb is timed. The 1 um pMOS restores it during the precharge.
xnb setb set gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpb setb set vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cmp driver
* A set pulse pulls out high and a reset pulse pulls it low. Between decisions both are off
* and the keeper holds out, so the SAR sees a static level through the precharge.
* 12 um and 4 um drive the SAR's pins and wire (about 20 fF) within about 40 ps at ss_hot.
xpu out setb vdd_logic vdd_logic sg13_lv_pmos w=12u l=0.13u ng=2 as=2.7p ad=2.7p ps=13u pd=13u
xnd out reset gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6u pd=6u

* keeper
* 0.3 um by 0.5 um is weak enough for the driver to overturn it at once
xnk1 held out gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpk1 held out vdd_logic vdd_logic sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnk2 out held gnd gnd sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpk2 out held vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends comparator
