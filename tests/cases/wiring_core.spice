* Hand-written core for benches/wiring.py: two stages, both straps of each sensor
.subckt core pad gndi slew_en ground_en run clk dither vdd vss
X0 xvco_n2 xvco_n1 xvco_x2_nv vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
C0 xvco_n1 vss 0.5f
C1 xvco_n2 vss 1.05e-15
C2 xvco_n1 xvco_n2 0.2f
C3 xvco_pv vdd 0.3f
C4 xvco_x2_pv vdd 0.5f
C5 xvco_nv vss 0.25f
C6 xvco_x2_nv vss 0.35f
C7 vsn vss 10f
C8 vsn xvco_n1 0.05f
C9 vsn vgn 2f
C10 vsp vdd 12f
C11 vgn vss 8f
C12 vgp vdd 9f
C13 vgp xvco_x2_pv 0.02f
C14 xslew_freeze vsn 0.6f
C15 xground_sense vss 9f
C16 xvco_gr vss 0.4f
C17 xvco_plate vdd 0.6f
C18 dither xvco_plate 0.03f
C19 dither vss 1f
.ends core
* outside the core, not counted
C99 xvco_n1 vss 5f
