* Fifteen-stage starved ring with run gate and clock tap
.subckt vco run vsn vsp vgn vgp clk dither vdd vss
* STAGE 1, RUN GATE
* run low opens the nMOS under the pairs, so the running wavefront finishes and the ring parks
* with n1 high. The run nMOS stands below the pairs, not between the inverter and the pairs: a
* node inside the stack would feed stage 1 on into a freeze by more than the other stages.
xmpi n1 n15 pv vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmni n1 n15 nv vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xmps pv vsp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmns nv vsn gr vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xmpg pv vgp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmng nv vgn gr vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
* twice both pairs, so the series device costs stage 1 little speed
xmnr gr run vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
* keeper holds the parked n1 high; long and narrow, so it cannot lift a low n1 within half a period
* Its series pMOS sits at n1 and is off while run is high, so no keeper charge reaches n1 during
* a run.
xmkr n1 run kx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmk kx n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STAGES 2 TO 15
x2 n1 n2 vsn vsp vgn vgp vdd vss vco_stage
x3 n2 n3 vsn vsp vgn vgp vdd vss vco_stage
x4 n3 n4 vsn vsp vgn vgp vdd vss vco_stage
x5 n4 n5 vsn vsp vgn vgp vdd vss vco_stage
x6 n5 n6 vsn vsp vgn vgp vdd vss vco_stage
x7 n6 n7 vsn vsp vgn vgp vdd vss vco_stage
x8 n7 n8 vsn vsp vgn vgp vdd vss vco_stage
x9 n8 n9 vsn vsp vgn vgp vdd vss vco_stage
x10 n9 n10 vsn vsp vgn vgp vdd vss vco_stage
x11 n10 n11 vsn vsp vgn vgp vdd vss vco_stage
x12 n11 n12 vsn vsp vgn vgp vdd vss vco_stage
x13 n12 n13 vsn vsp vgn vgp vdd vss vco_stage
x14 n13 n14 vsn vsp vgn vgp vdd vss vco_stage
x15 n14 n15 vsn vsp vgn vgp vdd vss vco_stage

* DITHER
* A counter bit switches a gate capacitor onto n8 and moves the ring rate by a few per cent, so the
* ring cannot stay locked to the stimulus over a range of slew narrower than that shift.
xmdsw n8 dither plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nearly the gate area of the 2.0/0.5 device of the schematic sweeps; wider devices break the
* dither cell, and longer ones lengthen the track of n8
xmdc vdd plate vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.6 ad=0.464 as=0.464 pd=3.78 ps=3.78

* CLOCK TAP
* A minimum inverter loads n15 in place of the Schmitt, so the tap adds little charge to the
* ring. The Schmitt keeps a node frozen near a threshold from clocking the counter twice.
* clk follows n15, so it rests high while the ring is parked.
xmtp tapin n15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn tapin n15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtap tapin clk vdd vss schmitt
.ends vco
