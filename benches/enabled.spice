* khor_analog held on at band 01 with its bench parts, for operating-point and small-signal benches; the
* including deck connects lo_p and lo_n

vavdd avdd 0 {vdd}
vlatch latch_vdd 0 {vdd}
xiref avdd iref iref_source

* band 01, every control on
vband0 band0 0 {vdd}
vband1 band1 0 0
vbias_en bias_en 0 {vdd}
vfast_charge fast_charge 0 0
vcore_en core_en 0 {vdd}
vout_en out_en 0 {vdd}

xdut avdd 0 lo_p lo_n band0 band1 iref bias_en fast_charge core_en out_en out_p out_n khor_analog
xload out_p out_n latch_vdd 0 cml_latch
