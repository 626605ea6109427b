* Non-inverting 16 mA output driver
.subckt io_driver a pad vddi gndi

* INPUT STAGE
* minimum gate, so a standard cell or the stimulus sees a light load
xmp1 n1 a vddi vddi sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn1 n1 a gndi gndi sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRE-DRIVER
* fanout near five into the last stage
xmp2 n2 n1 vddi vddi sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 n2 n1 gndi gndi sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The pull-up sets the nMOS turn-on edge, hence di/dt and the bounce on gndi: 0.34 V on 0.2 nH at
* ff_hot, 1.3 V on 1.0 nH at tt. The pull-down is kept narrow so that it loads n2 lightly.
xmp3 gate n2 vddi vddi sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn3 gate n2 gndi gndi sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STAGE
* 16 mA each at Vgs = VDD, Vds = VDD/2, tt
xmpo pad gate vddi vddi sky130_fd_pr__pfet_01v8 w=106.5 l=0.15 ad=30.89 as=30.89 pd=213.58 ps=213.58
xmno pad gate gndi gndi sky130_fd_pr__nfet_01v8 w=35.3 l=0.15 ad=10.24 as=10.24 pd=71.18 ps=71.18
* ESTIMATED WIRE LOADS
* 0.085 fF/um of met1 and 0.078 fF/um of met2 at the 0.14 um minimum width (area and fringe from
* the extraction section of the PDK's Magic tech file, sky130A.tech, nominal style)
* input stage to the first pre-driver stage, 4 um of met1
cwn1 n1 gndi 0.34f
* first pre-driver stage to the second, 8 um of met1
cwn2 n2 gndi 0.68f
* gate strap along the folded output stage, 40 um of met1
cwgate gate gndi 3.39f
* drain strap of the output stage to the pad, 40 um of met2
cwpad pad gndi 3.12f
.ends io_driver
