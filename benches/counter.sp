Ten-bit ripple down counter at three clock rates

.include ../circuits/dff.spice
.include ../circuits/counter.spice

.param fclk=450e6

* BUFFERS
* minimum inverter, the drive of the clock and preset stimulus and the load of a read-out pin
.subckt bench_inverter a y vdd gnd
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn y a gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bench_inverter

* SUPPLIES
vbench bench 0 {vdd}
vcounter supply 0 {vdd}

* CLOCK
* 512 pulses, so the last edge ripples through all ten stages (512 to 511)
vclock clock_source 0 pulse(0 {vdd} 10n 50p 50p {0.5/fclk-50p} {1/fclk} 512)
rclock clock_source clock_in 1k
xclock1 clock_in clock_mid bench 0 bench_inverter
xclock2 clock_mid clk bench 0 bench_inverter

* PRESET
vpreset preset_source 0 pulse(0 {vdd} 2n 100p 100p 4n 1 1)
rpreset preset_source preset_in 1k
xpreset1 preset_in preset_mid bench 0 bench_inverter
xpreset2 preset_mid preset bench 0 bench_inverter

* COUNTER
xcounter clk preset count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 supply 0 counter

* READ-OUT LOADS
xload0 count0 load0 bench 0 bench_inverter
xload1 count1 load1 bench 0 bench_inverter
xload2 count2 load2 bench 0 bench_inverter
xload3 count3 load3 bench 0 bench_inverter
xload4 count4 load4 bench 0 bench_inverter
xload5 count5 load5 bench 0 bench_inverter
xload6 count6 load6 bench 0 bench_inverter
xload7 count7 load7 bench 0 bench_inverter
xload8 count8 load8 bench 0 bench_inverter
xload9 count9 load9 bench 0 bench_inverter

.control
set num_threads=1
save v(supply) v(clk) i(vcounter) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
let settle_worst = -1

foreach rate 450 1000 1600
  alterparam fclk = {$rate}e6
  reset
  let period = 1e-9 * 1000 / $rate
  let stop_time = 10e-9 + 512 * period + 12e-9
  tran 20p $&stop_time

  let half = v(supply)[0] / 2
  let first_edge = -1
  let last_edge = -1
  meas tran first_edge when v(clk)=$&half rise=1
  meas tran last_edge when v(clk)=$&half rise=last
  if last_edge < 0
    echo "Error: no clock edge in window c$rate"
  else
    * BIT READ-OUT
    let read_time = last_edge + 8e-9
    foreach bit 0 1 2 3 4 5 6 7 8 9
      meas tran c{$rate}_q$bit find v(count$bit) at=$&read_time
    end

    * SETTLING
    foreach bit 0 1 2 3 4 5 6 7 8 9
      let switch_time = -1
      meas tran switch_time when v(count$bit)=$&half cross=last
      if switch_time - last_edge > settle_worst
        let settle_worst = switch_time - last_edge
      end
    end

    * SUPPLY CURRENT
    if $rate = 1000
      let supply_average = 1
      meas tran supply_average avg i(vcounter) from=$&first_edge to=$&last_edge
      if supply_average < 0
        let idd_counter = -1000 * supply_average
        echo "idd_counter = $&idd_counter"
      else
        echo "idd_counter = failed"
      end
    end
  end
end

if settle_worst > 0
  let settle = settle_worst * 1e9
  echo "settle = $&settle"
else
  echo "settle = failed"
end
.endc

.end
