Slew bench: idle count and counts at 90, 100 and 110 percent slew
.include slew_circuit.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk gndc

* IDLE WINDOW, buffers quiet
alterparam active=0
reset
tran 20p 534n
wrdata idle.txt v(clk,gndc)

* SLEW WINDOWS
foreach level 090 100 110
  let s = $level/100
  alterparam active=1
  alterparam scale=$&s
  reset
  tran 20p 534n
  wrdata s{$level}.txt v(clk,gndc)
end
.endc
.end
