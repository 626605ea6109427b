* Slew sensor: Schmitt window with NAND and NOR edge gates
.subckt slew_sensor pad slew_en vsn vsp vdd gnd
xschmitt pad sch vdd gnd schmitt

* RISE WINDOW, NAND low while pad is between 0.35 VDD and VT+
* wide series nMOS against a narrow pMOS pulls the threshold down to 0.35 VDD
xmna1 rise pad na gnd sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmna2 na sch gnd gnd sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpa1 rise pad vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the Schmitt-side devices end each window and do not set a threshold, so they are strong
xmpa2 rise sch vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FALL WINDOW, NOR high while pad is between 0.65 VDD and VT-
* wide series pMOS against a narrow nMOS lifts the threshold to 0.65 VDD
xmpo1 no pad vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpo2 fall sch no vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmno1 fall pad gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmno2 fall sch gnd gnd sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ENABLE
xmpe enb slew_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmne enb slew_en gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FALL WINDOW INVERTED, held low while disabled
xmpf1 fp enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpf2 fallb fall fp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf1 fallb fall gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnf2 fallb enb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MERGE, freeze high in either window or when disabled
xmpm1 freeze rise vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpm2 freeze fallb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnm1 freeze rise m1 gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnm2 m1 fallb gnd gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* STRAP DRIVERS
* The vsp path has an inverter more than the vsn path, so vsn's driver is fed through an
* always-on transmission gate of about the same delay; the two pairs then turn off within
* 10 ps of each other at tt. Its nMOS is gated by slew_en, and disabled freeze is high,
* which the pMOS passes.
xmtn freeze slew_en freezed gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp freeze gnd freezed vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn vsn freezed vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnn vsn freezed gnd gnd sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xmpb freezeb freeze vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnb freezeb freeze gnd gnd sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmpp vsp freezeb vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
xmnp vsp freezeb gnd gnd sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends slew_sensor
