hinread hold noise margin in retention, butterfly at the level the retention block settles to
.include spice/hinread_bitcell.spice
.option num_threads=1

v_dd vdd 0 {vdd}

* retention block with one word on VDDA, written while the header is on, then RET
v_ret ret 0 PWL(0 0 20n 0 20.1n {vdd})
xretention ret vdda vdd 0 hinread_retention
v_wwl wwl 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
v_wbl s_wbl 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 3.5n 0 3.55n {vdd})
r_wbl s_wbl wbl 50
xcell0 0 wwl vdd wbl vdd vdda 0 hinread_bitcell
xcell1 0 wwl vdd wbl vdd vdda 0 hinread_bitcell
xcell2 0 wwl vdd wbl vdd vdda 0 hinread_bitcell
xcell3 0 wwl vdd wbl vdd vdda 0 hinread_bitcell
xcell4 0 wwl vdd wbl vdd vdda 0 hinread_bitcell
xcell5 0 wwl vdd wbl vdd vdda 0 hinread_bitcell
xcell6 0 wwl vdd wbl vdd vdda 0 hinread_bitcell
xcell7 0 wwl vdd wbl vdd vdda 0 hinread_bitcell
xcell8 0 wwl vdd wbl vdd vdda 0 hinread_bitcell
xcell9 0 wwl vdd wbl vdd vdda 0 hinread_bitcell
xcell10 0 wwl vdd wbl vdd vdda 0 hinread_bitcell
xcell11 0 wwl vdd wbl vdd vdda 0 hinread_bitcell
xcell12 0 wwl vdd wbl vdd vdda 0 hinread_bitcell
xcell13 0 wwl vdd wbl vdd vdda 0 hinread_bitcell
xcell14 0 wwl vdd wbl vdd vdda 0 hinread_bitcell
xcell15 0 wwl vdd wbl vdd vdda 0 hinread_bitcell

* butterfly of two open-loop half cells on their own supply, wordline low, write bitline at VDD
v_cell cell_supply 0 0
v_in in 0 0
xa in outa vdd 0 cell_supply 0 hinread_halfcell
xb in outb vdd 0 cell_supply 0 hinread_halfcell

.save v(vdda) v(outa) v(outb)

.control
tran 1u 100u
meas tran level avg v(vdda) from=90u to=100u
let retention_level_mv = level * 1e3
echo "retention_level_mv = $&retention_level_mv"
set level = $&level
alter v_cell dc = $level
dc v_in 0 $level 2m
wrdata snm.txt v(outa) v(outb)
rusage all
.endc
.end
