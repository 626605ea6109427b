Whole monitor and test chip run by the sequencer in Icarus

.include testchip.spice
.include ../circuits/monitor.spice

.param lb=0.2n
.param period=2.3n
.param slew_scale=1
.param slew_range=0
.param slew_only=0
.param tclk=10n
.csparam half_vdd={vdd/2}
.csparam ground_window={1-slew_only}
* Bypass leaves every count and verdict unchanged (doc/runs.md, function-speed) and saves a sixth.
.option klu bypass=1

* SUPPLIES
* vdd feeds the logic and, through its package pins, the monitor
vlogic vdd 0 {vdd}
vio vddb 0 {vddb}
xpin_vddc vdd vddc 0 package lb=0.2n
xpin_gndc 0 gndc 0 package lb=0.2n

* CLOCK, RESET AND START
* 100 ps edges through 50 ohm into kit buffers, as from an input pad
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p {tclk/2-100p} {tclk})
rclk clk_source clk_pin 50
xclk_buffer clk_pin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1
vrst rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_source rst_pin 50
xrst_buffer rst_pin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
vstart start_source 0 pwl(0 0 32n 0 32.1n {vdd} 72n {vdd} 72.1n 0)
rstart start_source start_pin 50
xstart_buffer start_pin 0 0 vdd vdd start sky130_fd_sc_hd__buf_1

* SLEW RANGE SELECT
* A static register setting: high selects the slew range set for the nominal part at tt
* (the nominal_slew_min and nominal_slew_max arguments below), low the wide default range.
* The nominal range lies midway between the nominal drop and the drops at 90 and 110 %
* slew of the slew bench at tt on the extracted core (idle 260, counts 153, 157 and 160,
* run slew-sensor-tt), in 1/1024 of the idle count after the 16-count offset: 358, 342 and 330.
vrange nominal_range 0 {slew_range*vdd}

* WINDOWS
* High runs the idle and slew windows only, as a test program that checks slew alone would.
vslew_only slew_only 0 {slew_only*vdd}

* SEQUENCER
* d_cosim's delay stands for the clock to Q of a sky130_fd_sc_hd__dfrtp_1 at
* tt (about 350 ps). It is 352.5 ps on purpose: in quiet stretches every time
* point, breakpoint and bridge event lies on whole picoseconds, and an output
* event that lands on one of those time points is missed by a few units of
* rounding, which ngspice cannot step across ('timestep too small'). Half a
* picosecond keeps every output event clear of that grid. The limits are the
* wrapper's defaults.
acosim [clk_d rst_n_d start_d nominal_range_d slew_only_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [slew_en_d ground_en_d run_d preset_d toggle_monitored_d toggle_all_d done_d invalid_d fail_slew_d fail_ground_d]
+ sequencer
.model sequencer d_cosim simulation="ivlng" delay=352.5p
+ sim_args=["$ROOT/build/cosim/sequencer_cosim.vvp" "+nominal_slew_min=336" "+nominal_slew_max=350"]

* BRIDGES
* The adc bridges are bare thresholds at VDD/2. The dac bridges ramp in 60 ps,
* the output transition of a small sky130_fd_sc_hd flip-flop into one gate.
* The kit buffers behind them give the monitor its real edges and drive.
aclock_in [clk rst_n start nominal_range slew_only] [clk_d rst_n_d start_d nominal_range_d slew_only_d] logic_in
acount_in [count9_buffer count8_buffer count7_buffer count6_buffer count5_buffer
+ count4_buffer count3_buffer count2_buffer count1_buffer count0_buffer]
+ [q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

acontrol_out [slew_en_d ground_en_d run_d preset_d toggle_monitored_d toggle_all_d]
+ [slew_en_flop ground_en_flop run_flop preset_flop toggle_monitored_flop toggle_all_flop] flop_out
.model flop_out dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p

* CONTROL BUFFERS
xslew_en_buffer slew_en_flop 0 0 vdd vdd slew_en sky130_fd_sc_hd__buf_2
xground_en_buffer ground_en_flop 0 0 vdd vdd ground_en sky130_fd_sc_hd__buf_2
xrun_buffer run_flop 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xpreset_buffer preset_flop 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2

* STIMULUS GATING
* a_mon toggles in the slew and ground windows, a_agg in the ground window.
* The square wave passes through transmission gates, not logic gates: the
* 1.0 nH bounce swings from 0.53 V to 1.58 V as the duty cycle moves by 50 ps,
* and a kit AND gate stretched the high phase by 35 ps. Kit cells drive the
* gates' controls.
.subckt stimulus_gate in out on onb vdd vss
* 200 ohm or less, so nine driver inputs see the source's own edge
xpass_n in on out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpass_p in onb out vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* holds the driver inputs low while the gate is off
xhold out onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends stimulus_gate

vstimulus stimulus_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rstimulus stimulus_source stimulus 50
xon_mon toggle_monitored_flop toggle_all_flop 0 0 vdd vdd on_mon sky130_fd_sc_hd__or2_1
xoff_mon toggle_monitored_flop toggle_all_flop 0 0 vdd vdd off_mon sky130_fd_sc_hd__nor2_1
xon_agg toggle_all_flop 0 0 vdd vdd on_agg sky130_fd_sc_hd__buf_1
xoff_agg toggle_all_flop 0 0 vdd vdd off_agg sky130_fd_sc_hd__inv_1
xgate_mon stimulus a_mon on_mon off_mon vdd 0 stimulus_gate
xgate_agg stimulus a_agg on_agg off_agg vdd 0 stimulus_gate

* TEST CHIP AND MONITOR
* slew_scale 0.9 loads the monitored pad for a 10 % slower edge
xchip a_mon a_agg pad vddi gndi vddb 0 testchip lb={lb} cpad={5p/slew_scale}
xmonitor pad gndi slew_en ground_en run preset count0 count1 count2 count3 count4
+ count5 count6 count7 count8 count9 vddc gndc monitor

* COUNT READ-BACK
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

* ngspice drops trtol from 7 to 1 whenever an XSPICE device is present,
* which doubles the run time here. The bridges and d_cosim are event
* driven, so the analog part keeps the step control of the other benches.
set xtrtol=7
save v(clk) v(slew_en) v(ground_en) v(run) v(preset) v(a_mon) v(a_agg) v(gndi)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
* Windows of 59 sequencer cycles from about 55 ns, and done 8 cycles after the last
* window's run falls: about 1.876 us with the ground window, 1.286 us without it.
if ground_window > 0.5
  tran 20p 1.9u
else
  tran 20p 1.31u
end

* BIT READ-OUT
* run leaves the operating point near VDD/2 at some corners, so its falls are counted
* from 50 ns, after reset and start and before the idle window's run rises.
* Bits are read 15 ns after run falls, once the ripple has settled and
* before the sequencer captures them 20 ns after the same edge.
let idle_end = -1
meas tran idle_end when v(run)=$&half_vdd fall=1 td=50n
if idle_end > 0
  let read_time = idle_end + 15n
  foreach bit 0 1 2 3 4 5 6 7 8 9
    meas tran idle_q$bit find v(count$bit) at=$&read_time
  end
else
  echo "Error: run never falls in the idle window"
end

let slew_end = -1
meas tran slew_end when v(run)=$&half_vdd fall=2 td=50n
if slew_end > 0
  let read_time = slew_end + 15n
  foreach bit 0 1 2 3 4 5 6 7 8 9
    meas tran slew_q$bit find v(count$bit) at=$&read_time
  end
else
  echo "Error: run never falls in the slew window"
end

if ground_window > 0.5
  let ground_end = -1
  meas tran ground_end when v(run)=$&half_vdd fall=3 td=50n
  if ground_end > 0
    let read_time = ground_end + 15n
    foreach bit 0 1 2 3 4 5 6 7 8 9
      meas tran ground_q$bit find v(count$bit) at=$&read_time
    end
  else
    echo "Error: run never falls in the ground window"
  end
end
.endc
.end
