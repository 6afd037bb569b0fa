* res_high_po mismatch parameters with a garbled body coefficient, as test input
.param
+ sw_mm_sky130_fd_pr__res_high_po = 2.0x60e-02
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02
