kit's mim edge term at the run's corner, for the stage-2 dither groups' size
.csparam mim_dw = {sw_cap_mim_dw}

.control
set num_threads=1
echo "mim_dw = $&mim_dw"
.endc
.end
