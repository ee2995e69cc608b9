* A device of a model the check does not know
X1 a b sky130_fd_pr__res_xhigh_po w=0.35 l=5
.end
