Counter bench: 512 clock pulses at 1.5 times the fastest idle ring rate, counted exactly

.include ../circuits/dff.spice
.include ../circuits/counter.spice
.include ../circuits/monitor_wires.spice

* The fastest idle ring is the ff_hot one, about 420 cycles in 500 ns (840 MHz) for the core
* with its estimated wire loads, and 1.5 times that is 1.26 GHz, rounded up to 1.3 GHz. Every
* corner runs at this one rate, so the ss_cold counter must keep up with the fastest ring.
.param fclk=1.3e9

* BUFFERS
* minimum inverter, the drive of the clock and preset stimulus and the load of a read-out pin
.subckt bench_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
xwires clk preset count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 0 monitor_wires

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

.option klu

.control
set num_threads=1
save v(supply) v(clk) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
let clock = @vclock[pulse]
let period = clock[6]
let pulses = clock[7]
let stop_time = 10e-9 + pulses * period + 12e-9
tran 20p $&stop_time

let level = v(supply)[0]
let half = level / 2
meas tran last_edge when v(clk)=$&half rise=last

* READ-OUT, 8 ns after the last clock edge
* The counter counts down from all ones, so the count is the weight of the bits read low.
* A bit within 10 % of neither rail clears exact.
let read_time = last_edge + 8e-9
let exact = 1
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran bit_volts find v(count$bit) at=$&read_time
  if bit_volts < 0.1 * level
    if bit_volts > -0.1 * level
      let count = count + weight
    else
      let exact = 0
    end
  else
    if bit_volts < 0.9 * level
      let exact = 0
    end
    if bit_volts > 1.1 * level
      let exact = 0
    end
  end
  let weight = 2 * weight
end
echo "count = $&count"
if count <> pulses
  let exact = 0
end

* SETTLING, last bit change after the last clock edge
let settle_worst = 0
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran switch_time when v(count$bit)=$&half cross=last
  if switch_time - last_edge > settle_worst
    let settle_worst = switch_time - last_edge
  end
end
let settle = settle_worst * 1e9
echo "settle = $&settle"
echo "exact = $&exact"
.endc

.end
