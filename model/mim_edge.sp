kit's mim edge term at the run's corner, for the stage-2 dither groups' size
.csparam mim_dw = {sw_cap_mim_dw}

* ngspice runs no control section without a circuit, so one mim is held at 0 v
xc top 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=2
vtop top 0 0

.control
set num_threads=1
op
echo "mim_dw = $&mim_dw"
.endc
.end
