* The voltages deck with its subcircuit in an included file whose name has capitals
.INCLUDE "Cell_Models/Cell.spice"

X1 d1 g1 s1 0 CELL
Xload s1 g1
+ d1 0 sky130_fd_pr__pfet_01v8 w=2 l=0.15
R1 d1 0 1k
.end
