* res_high_po model lines, as test input
.param   tc1sky130_fd_pr__res_generic_pobody= 0.514e-3
.param   tc2sky130_fd_pr__res_generic_pobody= 0.122e-5
.param  rbody_dw = {-0.001+sw_polycd*2e6}
+ rhead_ps = 345.8312
+ leff = {l+0.247}
rhead r0 rb rhead_model w = {weff+0.1558} l = 1
