* The subcircuit of the voltages deck, in upper case, for an .include
.SUBCKT CELL D G S B
XSWITCH D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XCAP D MID sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ENDS CELL
