* sar10_cdac: the ideal array with a MiM that has no w
.subckt sar10_cdac TP TN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPS BPT LP1 LP2 LP3 LP4
+ BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNS BNT LN1 LN2 LN3 LN4 VSS

* P half: MSBs, input unit and Cc on the top plate
XP8 TP BP8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=16
XP7 TP BP7 sky130_fd_pr__cap_mim_m3_1 l=4 w=4 mult=8
XP6 TP BP6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4
XP5 TP BP5 sky130_fd_pr__cap_mim_m3_1 l=4 m=2
XP4 TP BP4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPS TP BPS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPC TP LP1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
* P half: C-2C ladder
XP3 LP1 BP3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XP12 LP1 LP2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XP2 LP2 BP2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XP23 LP2 LP3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XP1 LP3 BP1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XP34 LP3 LP4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XP0 LP4 BP0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPT LP4 BPT sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* N half: MSBs, input unit and Cc on the top plate
XN8 TN BN8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=16
XN7 TN BN7 sky130_fd_pr__cap_mim_m3_1 l=4 w=4 mult=8
XN6 TN BN6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4
XN5 TN BN5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XN4 TN BN4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNS TN BNS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNC TN LN1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
* N half: C-2C ladder
XN3 LN1 BN3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XN12 LN1 LN2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XN2 LN2 BN2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XN23 LN2 LN3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XN1 LN3 BN1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XN34 LN3 LN4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XN0 LN4 BN0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNT LN4 BNT sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Dummy
XD VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends sar10_cdac
