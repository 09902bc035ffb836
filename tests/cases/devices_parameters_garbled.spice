* shift parameters with an nfet entry outside the kit's corner form
.param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_fator*0.015}
.param sw_vth0_sky130_fd_pr__pfet_01v8 = {0.0+corner_factor*-0.01}
