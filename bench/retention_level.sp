hinread retention level of the array supply, 256 cells on the retention block
.include spice/hinread_bitcell.spice
.option num_threads=1

* one word of the array, even and odd columns on their own write bitlines
.subckt retention_row RWL WWL RBL WBLE WBLBE WBLO WBLBO VDDA VSS
xcell0 RWL WWL RBL WBLE WBLBE VDDA VSS hinread_bitcell
xcell1 RWL WWL RBL WBLO WBLBO VDDA VSS hinread_bitcell
xcell2 RWL WWL RBL WBLE WBLBE VDDA VSS hinread_bitcell
xcell3 RWL WWL RBL WBLO WBLBO VDDA VSS hinread_bitcell
xcell4 RWL WWL RBL WBLE WBLBE VDDA VSS hinread_bitcell
xcell5 RWL WWL RBL WBLO WBLBO VDDA VSS hinread_bitcell
xcell6 RWL WWL RBL WBLE WBLBE VDDA VSS hinread_bitcell
xcell7 RWL WWL RBL WBLO WBLBO VDDA VSS hinread_bitcell
xcell8 RWL WWL RBL WBLE WBLBE VDDA VSS hinread_bitcell
xcell9 RWL WWL RBL WBLO WBLBO VDDA VSS hinread_bitcell
xcell10 RWL WWL RBL WBLE WBLBE VDDA VSS hinread_bitcell
xcell11 RWL WWL RBL WBLO WBLBO VDDA VSS hinread_bitcell
xcell12 RWL WWL RBL WBLE WBLBE VDDA VSS hinread_bitcell
xcell13 RWL WWL RBL WBLO WBLBO VDDA VSS hinread_bitcell
xcell14 RWL WWL RBL WBLE WBLBE VDDA VSS hinread_bitcell
xcell15 RWL WWL RBL WBLO WBLBO VDDA VSS hinread_bitcell
.ends retention_row

v_dd vdd 0 {vdd}
v_rwl rwl 0 0

* RET rises 1 us after the writes; the block has its own supply source, and VDDA reaches the array
* through an ammeter
v_ret ret 0 PWL(0 0 1u 0 1.0001u {vdd})
v_block vdd_block 0 {vdd}
xretention ret vdda_block vdd_block 0 hinread_retention
v_array vdda_block vdda 0

* writes with the header on: every word, then word 0 inverted alone (16 cells flip)
v_wwl0 wwl0 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0)
v_wwl wwl 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
v_wble s_wble 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 3.5n 0 3.55n {vdd})
v_wblbe s_wblbe 0 PWL(0 {vdd} 4n {vdd} 4.05n 0 7.5n 0 7.55n {vdd})
v_wblo s_wblo 0 PWL(0 {vdd} 4n {vdd} 4.05n 0 7.5n 0 7.55n {vdd})
v_wblbo s_wblbo 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 3.5n 0 3.55n {vdd})
r_wble s_wble wble 50
r_wblbe s_wblbe wblbe 50
r_wblo s_wblo wblo 50
r_wblbo s_wblbo wblbo 50

* wordlines low, write bitlines at VDD after the writes, read bitlines held at VDD by the precharge
xrow0 rwl wwl0 vdd wble wblbe wblo wblbo vdda 0 retention_row
xrow1 rwl wwl vdd wble wblbe wblo wblbo vdda 0 retention_row
xrow2 rwl wwl vdd wble wblbe wblo wblbo vdda 0 retention_row
xrow3 rwl wwl vdd wble wblbe wblo wblbo vdda 0 retention_row
xrow4 rwl wwl vdd wble wblbe wblo wblbo vdda 0 retention_row
xrow5 rwl wwl vdd wble wblbe wblo wblbo vdda 0 retention_row
xrow6 rwl wwl vdd wble wblbe wblo wblbo vdda 0 retention_row
xrow7 rwl wwl vdd wble wblbe wblo wblbo vdda 0 retention_row
xrow8 rwl wwl vdd wble wblbe wblo wblbo vdda 0 retention_row
xrow9 rwl wwl vdd wble wblbe wblo wblbo vdda 0 retention_row
xrow10 rwl wwl vdd wble wblbe wblo wblbo vdda 0 retention_row
xrow11 rwl wwl vdd wble wblbe wblo wblbo vdda 0 retention_row
xrow12 rwl wwl vdd wble wblbe wblo wblbo vdda 0 retention_row
xrow13 rwl wwl vdd wble wblbe wblo wblbo vdda 0 retention_row
xrow14 rwl wwl vdd wble wblbe wblo wblbo vdda 0 retention_row
xrow15 rwl wwl vdd wble wblbe wblo wblbo vdda 0 retention_row

.save v(vdd) v(vdda) i(v_array) i(v_block) @m.xretention.xheader.msky130_fd_pr__pfet_01v8_hvt[id]
.save v(xrow0.xcell0.q) v(xrow0.xcell1.q) v(xrow5.xcell0.q) v(xrow5.xcell1.q)

.control
* The level is taken at gmin 1e-15; the run at the default 1e-12 only checks that the leakage
* the simulator adds across the array's junctions does not set it.
tran 1u 150u
meas tran level_coarse avg v(vdda) from=140u to=150u
set level_coarse = $&level_coarse

option gmin=1e-15
tran 1u 150u
meas tran vdd_write find v(vdd) at=4.5n
meas tran vdda_write min v(vdda) from=4.5n to=12n
meas tran array_full avg i(v_array) from=0.5u to=1u
meas tran level avg v(vdda) from=140u to=150u
meas tran array avg i(v_array) from=140u to=150u
meas tran supply avg i(v_block) from=140u to=150u
meas tran header avg @m.xretention.xheader.msky130_fd_pr__pfet_01v8_hvt[id] from=140u to=150u
* last time VDDA stood more than 10 mV over its level, defined even if it never settles
let above = time * (v(vdda) gt level + 0.01)
let settle_time = vecmax(above)

* word 0 holds 1 0 after its inverted write, word 5 holds 0 1
let q_end = length(time) - 1
let held_errors = 0
if v(xrow0.xcell0.q)[q_end] < level / 2
  let held_errors = held_errors + 1
end
if v(xrow0.xcell1.q)[q_end] > level / 2
  let held_errors = held_errors + 1
end
if v(xrow5.xcell0.q)[q_end] > level / 2
  let held_errors = held_errors + 1
end
if v(xrow5.xcell1.q)[q_end] < level / 2
  let held_errors = held_errors + 1
end

let write_droop_mv = (vdd_write - vdda_write) * 1e3
let level_mv = level * 1e3
let level_gmin_delta_mv = abs($level_coarse - level) * 1e3
let settle_us = (settle_time - 1e-6) * 1e6
let array_na = array * 1e9
let array_full_na = array_full * 1e9
let header_na = abs(header) * 1e9
let supply_na = -supply * 1e9
echo "write_droop_mv = $&write_droop_mv"
echo "level_mv = $&level_mv"
echo "level_gmin_delta_mv = $&level_gmin_delta_mv"
echo "settle_us = $&settle_us"
echo "array_na = $&array_na"
echo "array_full_na = $&array_full_na"
echo "header_na = $&header_na"
echo "supply_na = $&supply_na"
echo "held_errors = $&held_errors"
rusage all
.endc
.end
