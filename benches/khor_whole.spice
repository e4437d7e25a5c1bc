* khor_whole: khor_analog with the sequencer in Icarus through d_cosim
*
* The deck that includes this file defines the model khor_seq_cosim, a d_cosim with simulation="ivlng" whose
* sim_args names build/rtl/khor_seq.vvp, so that each deck can say where its copy of the .vvp is.

.subckt khor_whole avdd avss dvdd dvss lo_p lo_n band0 band1 iref clk en ready out_p out_n

xana avdd avss lo_p lo_n band0 band1 iref bias_en fast_charge core_en out_en out_p out_n khor_analog

* clk and en into the logic
* One threshold, a little off mid-rail, so that no timestep can land in an unknown band and show Icarus a
* second clock edge.
.model khor_seq_in adc_bridge(in_low={0.47 * dvdd} in_high={0.47 * dvdd} rise_delay=10p fall_delay=10p)
aseq_in [%vd(clk dvss) %vd(en dvss)] [seq_clk seq_en] khor_seq_in

* sequencer
aseq [seq_clk seq_en] [seq_bias_en seq_fast_charge seq_core_en seq_out_en seq_ready] khor_seq_cosim

* output buffers
* Each output is a 100 ps edge behind 1 kOhm. The load slope of the 50% delay of sky130_fd_sc_hd__buf_8 in
* the tt 1.80 V 25 C Liberty gives about 1.6 kOhm rising and 0.8 kOhm falling.
.model khor_seq_out dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5 * dvdd} t_rise=100p t_fall=100p)
aseq_out [seq_bias_en seq_fast_charge seq_core_en seq_out_en seq_ready]
+ [%vd(drive_bias_en dvss) %vd(drive_fast_charge dvss) %vd(drive_core_en dvss) %vd(drive_out_en dvss)
+ %vd(drive_ready dvss)] khor_seq_out
rbias_en drive_bias_en bias_en 1k
rfast_charge drive_fast_charge fast_charge 1k
rcore_en drive_core_en core_en 1k
rout_en drive_out_en out_en 1k
rready drive_ready ready 1k

.ends khor_whole

.include ../spice/khor_analog.spice
