* shift parameters in the kit's corner form, ss offsets
.param sw_tox_lv_corner = {4.148e-09+corner_factor*1.5199999999999948e-10}
.param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.015}
.param sw_u0_sky130_fd_pr__nfet_01v8 = {1.0+corner_factor*-0.020000000000000018}
.param sw_vth0_sky130_fd_pr__nfet_01v8_lvt = {0.0+corner_factor*0.019}
.param sw_vth0_sky130_fd_pr__pfet_01v8 = {0.0+corner_factor*-0.01}
.param sw_vth0_sky130_fd_pr__pfet_01v8_hvt = {0.0+corner_factor*-0.02}
