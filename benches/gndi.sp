Ground bounce of ten drivers switching together
.include testchip.spice
.option klu

.param lb=0.2n
.param period=2.3n
.param edge=100p
.csparam periodv={period}

* BOARD AND STIMULUS
vboard vddb 0 {vddb}
vstim stim 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
rmon stim a_mon 50
ragg stim a_agg 50

xchip a_mon a_agg pad vddi gndi vddb 0 testchip lb={lb} cpad=5p

.control
set num_threads=1
save v(gndi) v(pad)
let tstop = 6*periodv
let tfrom = 4*periodv
tran 10p $&tstop

* STEADY STATE, last two periods
let peak = -1
let dip = 1
meas tran peak max v(gndi) from=$&tfrom to=$&tstop
meas tran dip min v(gndi) from=$&tfrom to=$&tstop
if peak < 0 or dip > 0
  echo ERROR: bounce not measured
  quit 1
end
let bounce = peak
let undershoot = -dip
print bounce undershoot
.endc
.end
