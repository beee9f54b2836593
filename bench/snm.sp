hinread hold static noise margin, butterfly of two open-loop half cells
.param mc_mm_switch=1
.option num_threads=1

Vdd vdda 0 {vdd}
Vin in 0 0
Vwl wl 0 0
.dc Vin 0 {vdd} 2m

* same half cell as the bit cell, wordline low, bitlines at VDDA
xa in outa vdda wl vdda 0 hinread_halfcell
xb in outb vdda wl vdda 0 hinread_halfcell

.control
run
wrdata snm.txt v(outa) v(outb)
rusage all
.endc
.end
