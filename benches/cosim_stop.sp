Sequencer cosimulation alone, test chip and monitor replaced by their loads

.param tclk=10n
.param tstop=700n
.param step=10p
.param cosim_delay=350p
.csparam tstopv={tstop}
.csparam stepv={step}
.option klu

* SUPPLIES
vlogic vdd 0 {vdd}

* CLOCK, RESET AND START
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p {tclk/2-100p} {tclk})
rclk clk_source clk_pin 50
xclk_buffer clk_pin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1
vrst rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_source rst_pin 50
xrst_buffer rst_pin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
vstart start_source 0 pwl(0 0 32n 0 32.1n {vdd} 72n {vdd} 72.1n 0)
rstart start_source start_pin 50
xstart_buffer start_pin 0 0 vdd vdd start sky130_fd_sc_hd__buf_1

* WIDE SLEW RANGE
vrange nominal_range 0 0
vslew_only slew_only 0 0

* SEQUENCER
acosim [clk_d rst_n_d start_d nominal_range_d slew_only_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [slew_en_d ground_en_d run_d preset_d toggle_monitored_d toggle_all_d done_d invalid_d fail_slew_d fail_ground_d]
+ sequencer
.model sequencer d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/cosim/sequencer_cosim.vvp"]

* BRIDGES
aclock_in [clk rst_n start nominal_range slew_only] [clk_d rst_n_d start_d nominal_range_d slew_only_d] logic_in
acount_in [count9_buffer count8_buffer count7_buffer count6_buffer count5_buffer
+ count4_buffer count3_buffer count2_buffer count1_buffer count0_buffer]
+ [q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

acontrol_out [slew_en_d ground_en_d run_d preset_d toggle_monitored_d toggle_all_d]
+ [slew_en_flop ground_en_flop run_flop preset_flop toggle_monitored_flop toggle_all_flop] flop_out
.model flop_out dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p

* CONTROL BUFFERS INTO THE MONITOR'S LOAD
xslew_en_buffer slew_en_flop 0 0 vdd vdd slew_en sky130_fd_sc_hd__buf_2
xground_en_buffer ground_en_flop 0 0 vdd vdd ground_en sky130_fd_sc_hd__buf_2
xrun_buffer run_flop 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xpreset_buffer preset_flop 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
cslew_en slew_en 0 20f
cground_en ground_en 0 20f
crun run 0 20f
cpreset preset 0 20f
xon_mon toggle_monitored_flop toggle_all_flop 0 0 vdd vdd on_mon sky130_fd_sc_hd__or2_1
xon_agg toggle_all_flop 0 0 vdd vdd on_agg sky130_fd_sc_hd__buf_1
con_mon on_mon 0 20f
con_agg on_agg 0 20f

* COUNT INPUTS AT FIXED LEVELS
rcount0 count0 vdd 10k
rcount1 count1 0 10k
rcount2 count2 vdd 10k
rcount3 count3 0 10k
rcount4 count4 vdd 10k
rcount5 count5 0 10k
rcount6 count6 vdd 10k
rcount7 count7 0 10k
rcount8 count8 vdd 10k
rcount9 count9 0 10k
xcount0_buffer count0 0 0 vdd vdd count0_buffer sky130_fd_sc_hd__buf_1
xcount1_buffer count1 0 0 vdd vdd count1_buffer sky130_fd_sc_hd__buf_1
xcount2_buffer count2 0 0 vdd vdd count2_buffer sky130_fd_sc_hd__buf_1
xcount3_buffer count3 0 0 vdd vdd count3_buffer sky130_fd_sc_hd__buf_1
xcount4_buffer count4 0 0 vdd vdd count4_buffer sky130_fd_sc_hd__buf_1
xcount5_buffer count5 0 0 vdd vdd count5_buffer sky130_fd_sc_hd__buf_1
xcount6_buffer count6 0 0 vdd vdd count6_buffer sky130_fd_sc_hd__buf_1
xcount7_buffer count7 0 0 vdd vdd count7_buffer sky130_fd_sc_hd__buf_1
xcount8_buffer count8 0 0 vdd vdd count8_buffer sky130_fd_sc_hd__buf_1
xcount9_buffer count9 0 0 vdd vdd count9_buffer sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set xtrtol=7
save v(clk) v(run) v(preset)
tran $&stepv $&tstopv

* END OF THE RUN, ns
* An aborted transient keeps the points it reached, so the last one tells where ngspice stopped.
let reached = time[length(time)-1]*1e9
print reached
.endc
.end
