* khor_analog: the leaf cells and the transformer

.subckt khor_analog avdd avss lo_p lo_n band0 band1 iref bias_en fast_charge core_en out_en out_p out_n

* bias
xbias avdd avss iref bias_en fast_charge vbn vbp vinj vob vbr vcmi khor_bias

* LO input
xinbuf avdd avss lo_p lo_n vcmi vbn inj_p inj_n khor_inbuf

* oscillator, injection and output stage
xcore avdd avss vbp vinj vob vbr core_en out_en fast_charge inj_p inj_n c1p c1n c2p c2n ct out_p out_n khor_core

* band switches on both coils
xband avss band0 band1 c1p c1n c2p c2n khor_band

* coils, not drawn
xxfmr c1p c1n ct c2p c2n ct avss khor_xfmr

.ends khor_analog

.include khor_xfmr.spice
