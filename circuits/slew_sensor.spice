* Slew sensor: Schmitt window with NAND and NOR edge gates
.subckt slew_sensor pad slew_en vsn vsp vdd vss
* SCHMITT TRIGGER, inverting
* Drawn here rather than as the tap's schmitt cell, because its input devices are twice as wide
* (VT+ 0.60 VDD, VT- 0.38 VDD at tt, run sensor-vt). At ss_cold it then trips earlier in the flat
* top and bottom of the slow pad edge, where the window's end still moves with slew: its output
* crosses mid-rail with the pad at 0.84 VDD rising and 0.04 VDD falling, against 0.93 and
* 0.01 VDD at the tap's widths (run sensor-probe). The feedback devices stay at the tap's widths:
* their current flows through every pad edge, and at twice the width the slew window drew
* 0.511 mA (run sensor-current).
xmsn1 x pad vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmsn2 sco pad x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* lifts x while sco is high, sets VT+ with xmsn1
xmsn3 vdd sco x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsp1 y pad vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmsp2 sco pad y vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* pulls y down while sco is low, sets VT- with xmsp1
xmsp3 vss sco y vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* SCHMITT BUFFER
* A minimum inverter is the Schmitt's only load, so it regenerates fast; the second inverter
* drives the window gates' 11 um of gate and their wiring with sharp edges, so each window ends
* soon after the Schmitt trips rather than after a slow sch swing.
xmps1 scb sco vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmns1 scb sco vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps2 sch scb vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns2 sch scb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RISE WINDOW, NAND low while pad is between 0.35 VDD and VT+
* wide series nMOS against a narrow pMOS pulls the threshold down to 0.35 VDD; the pad's device
* sits next to vss
xmna1 rise sch na vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmna2 na pad vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpa1 rise pad vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the Schmitt-side devices end each window and do not set a threshold, so they are strong
xmpa2 rise sch vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FALL WINDOW, NOR high while pad is between 0.65 VDD and VT-
* wide series pMOS against a narrow nMOS lifts the threshold to 0.65 VDD
xmpo1 no pad vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpo2 fall sch no vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmno1 fall pad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmno2 fall sch vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* falling window inverted
xmpf fallb fall vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnf fallb fall vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MERGE, freeze high in either window or when disabled
xmpm1 freeze slew_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpm2 freeze rise vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpm3 freeze fallb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnm1 freeze slew_en m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmnm2 m1 rise m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmnm3 m2 fallb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* STRAP DRIVERS
* Each strap passes one pMOS-led and one nMOS-led stage after freezeb on every edge, vsn
* through an inverter and vsp through an always-on transmission gate, so the two paths keep
* their crossings together as the pMOS to nMOS strength moves over the corners. Sized on the
* extracted core with the straps' wiring scaled to 15 fF, then trimmed on the vsp side for the
* compact ring's 17 to 19 fF (Runs, Strap drivers).
* buffer, the only load on freeze, so its slow swing is common to both straps
xmpb freezeb freeze vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnb freezeb freeze vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* vsn path
xmpi vsn_in freezeb vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
xmni vsn_in freezeb vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.278 as=0.278 pd=2.5 ps=2.5
* vsp path, a slow rising pass at ss_cold unless the pMOS is wide
xmnt vsp_in vdd freezeb vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.08 ps=3.08
xmpt vsp_in vss freezeb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* final drivers: the vsn nMOS is as strong as the vsp pMOS, and the vsn pMOS as the vsp nMOS,
* so a change of strap wiring moves both crossings alike
xmpn vsn vsn_in vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmnn vsn vsn_in vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
xmpp vsp vsp_in vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xmnp vsp vsp_in vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.363 as=0.363 pd=3.08 ps=3.08
.ends slew_sensor
