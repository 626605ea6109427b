* Starved VCO stage with a slew pair and a ground pair
.subckt vco_stage in out vsn vsp vgn vgp vdd vss
* INVERTER
xmpi out in pv vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmni out in nv vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78

* STARVING PAIRS
* at the inverter widths: a narrower pair leaves less charge on pv and nv to carry a stage on
* into a freeze, and less gate charge for the straps to move; both pairs drawn alike
xmps pv vsp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmns nv vsn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xmpg pv vgp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmng nv vgn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
.ends vco_stage
