Phase bench: the ring alone, one ideal freeze every few ring periods, to read the time lost per freeze
.include ../circuits/schmitt.spice
.include ../circuits/vco_stage.spice
.include ../circuits/vco.spice

.option klu

.param freeze=383p
.param edge=60p
.param spacing=5.37n
.param depth=0.15
.param swing=97n

* SUPPLY AND CONTROLS
* One freeze about every spacing, freeze long at mid-rail. A fixed spacing can fall near a whole
* number of ring periods and leave most phases untried, so the spacing is swept by a slow sine:
* u counts freezes, and s is the time since the last one began.
vsupply vdd 0 {vdd}
vrun run 0 pwl(0 0 5n 0 {5n+edge} {vdd})
vgn vgn 0 0
vgp vgp 0 {vdd}
bcount u 0 v=(time-10n)/spacing+depth*sin(2*pi*(time-10n)/swing)
bsince s 0 v=spacing*(v(u)-floor(v(u)))
bvsn vsn 0 v=vdd*min(1,max(0,(edge-v(s))/edge)+max(0,(v(s)-freeze)/edge))
bvsp vsp 0 v=vdd-v(vsn)

* RING
xvco run vsn vsp vgn vgp clk vdd 0 vco
cclk clk 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk vsn
tran 5p 612n 0 10p
wrdata clk.txt v(clk)
wrdata vsn.txt v(vsn)
.endc
.end
