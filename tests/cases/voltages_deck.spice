* Two kit devices in a subcircuit, one at the top level
.subckt cell d g s b
Xswitch d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Xcap d mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends cell

X1 d1 g1 s1 0 cell
Xload s1 g1
+ d1 0 sky130_fd_pr__pfet_01v8 w=2 l=0.15
R1 d1 0 1k
.end
