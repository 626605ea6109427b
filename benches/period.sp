Stimulus period: fastest square wave reaching both rails on 5 pF
.include testchip.spice
.option klu

.param period=3n
.param edge=100p
.csparam vddbv={vddb}

* BOARD AND STIMULUS
* All ten drivers switch, as in the bounce benches, so the slowest pad edge is the one judged.
vboard vddb 0 {vddb}
vstim stim 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
rmon stim a_mon 50
ragg stim a_agg 50

xchip a_mon a_agg pad vddi gndi vddb 0 testchip lb=0.2n cpad=5p

.control
set num_threads=1
save v(pad)
let top_limit = 0.95*vddbv
let bottom_limit = 0.05*vddbv
set chosen = 0

* CANDIDATES, tenths of a nanosecond
* Bookkeeping stays in shell variables because every tran opens a new plot.
foreach tenths 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  alterparam period = {$tenths*0.1n}
  reset
  let per = $tenths*1e-10
  let tstop = 8*per
  let tfrom = 6*per
  tran 10p $&tstop

  let top = -1
  let bottom = 10
  meas tran top max v(pad) from=$&tfrom to=$&tstop
  meas tran bottom min v(pad) from=$&tfrom to=$&tstop
  if top lt 0 or bottom gt 5
    echo ERROR: pad swing not measured at $tenths
    quit 1
  end
  let high_$tenths = top gt top_limit
  let low_$tenths = bottom lt bottom_limit
  print high_$tenths low_$tenths

  * a failing candidate cancels any shorter one already chosen
  if high_$tenths and low_$tenths
    if $chosen = 0
      set chosen = $tenths
    end
  else
    set chosen = 0
  end
end

if $chosen = 0
  echo ERROR: no candidate period reaches both rails
  quit 1
end
let period = $chosen*0.1
print period
.endc
.end
