* res_high_po_1p41 model with a garbled body_pelgrom, as test input
.subckt sky130_fd_pr__res_high_po_1p41 r0 r1 b
.param w = 1.410 l = 5 mult = 1.0
+ body_pelgrom = 0.03x4
+ rend_mm = 0.033
+ rcon = 254.77
+ rsheet = 230.05
+ tc1 = 0.514e-3
+ tc2 = 0.122e-5
.ends sky130_fd_pr__res_high_po_1p41
