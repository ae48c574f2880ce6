* Bench sources and LO-out loads

.param det_ref=1.65 threshold=0.080

* supplies
vcc vcc 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* bias currents, 200 uA Norton
iib_rf 0 ib_rf dc 200u
rib_rf ib_rf 0 100k
iib_lo 0 ib_lo dc 200u
rib_lo ib_lo 0 100k

* detector references, 1k each
* 1.65 V keeps the main detector's bleed sinks above 0.6 V of V_CE at ss_cold, since the
* 200 uA followers sit 18 mV further below their bases than at 100 uA.
* The detector reads the single-ended peaks, so its rise at 300 mV differential moves with the
* quad waveform's harmonics from about 67 mV (ss_hot) to 97 mV (ff_cold). 80 mV centres the
* trimmed swing in its 240 to 360 mV window over the corners.
vref_p ref_p_source 0 {det_ref + threshold/2}
rref_p ref_p_source det_ref_p 1k
vref_n ref_n_source 0 {det_ref - threshold/2}
rref_n ref_n_source det_ref_n 1k

* next channel's LO input, AC-coupled and matched to 50 ohm a side
rlo_out_p lo_out_p 0 50
rlo_out_n lo_out_n 0 50
