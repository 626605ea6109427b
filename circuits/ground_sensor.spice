* Ground-bounce sensor: ratioed NOR on the buffers' internal ground
.subckt ground_sensor gndi ground_en vgn vgp vdd vss
xmpe enb ground_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmne enb ground_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RATIOED NOR, its pull-up against the gndi nMOS sets the trip
* A 200 ps pulse trips on the charge it pulls from sense, so the trip of a pulse train lies
* 0.1 to 0.2 V above the DC one. Both pull-up devices are long and narrow: sense then recovers
* slowly between the pulses of a train, which brings the trip near 0.6 V at tt.
xmp1 p1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp2 sense gndi p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wide against the weak pull-up, and no wider, so that 0.45 V pulses stay quiet at ff_hot
xmn1 sense gndi vss vss sky130_fd_pr__nfet_01v8 w=24.0 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmn2 sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESTORING STAGE
* a droop of sense that stays above this threshold never reaches the ring; the strong pMOS
* and long nMOS raise it by about 0.1 V at tt, so that a short spike need not pull sense as far
xmpr trip sense vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr trip sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STRAP DRIVERS
* vgn drives 15 MNG gates and its strap, vgp 15 MPG gates
xmpd1 tripb trip vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd1 tripb trip vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpd2 vgnb tripb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd2 vgnb tripb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpn vgn vgnb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnn vgn vgnb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmpp vgp tripb vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnp vgp tripb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ground_sensor
