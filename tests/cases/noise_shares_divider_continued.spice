* The cells of the divider, with the lines broken as ext2spice breaks long ones
* A continuation may start right after its + (X0).
* lna_core, in the form of an extracted netlist
.subckt lna_core s1 sense
+ out vss
X0 s1
+vss vss sky130_fd_pr__res_high_po_test r=400
X1 vss s1 vss
+ sky130_fd_pr__res_high_po_test
+ r=400
X2
+ sense out vss sky130_fd_pr__res_high_po_test r=30
X3 out vss vss sky130_fd_pr__res_high_po_test r=1e9
Cw0 s1 vss
+ 1e-18
.ends lna_core
