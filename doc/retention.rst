Retention
=========

In retention the cells keep their data on a lowered array supply VDDA, while the periphery stays on
VDD with every wordline low, the write bitlines at VDD and RBL precharged. The retention block sits
between VDD and VDDA and is driven by RET_IDLE. While RET_IDLE is low a header connects VDDA to VDD.
When it rises the header turns off, a bleed pulls VDDA down, and a diode clamp from VDD catches it
one diode drop below VDD. The level therefore follows VDD, at about 0.93 to 1.0 V for a 1.62 V
supply and 1.23 V at 1.98 V.

The block
---------

.. list-table:: Devices of the retention block (um)
   :header-rows: 1

   * - Device
     - Type
     - W / L
     - Connection
     - Reason
   * - Xheader
     - pfet_01v8_hvt
     - 16 / 0.15
     - VDD to VDDA, gate RET
     - Carries the cells' write current. Going from 8 to 16 um only took the dip during a write from
       51 to 40 mV at ss (runs ret_level and ret_final_retention_level_ss), because most of the dip
       is the cells' own charge. Off in retention, hence hvt.
   * - Xclamp
     - nfet_01v8
     - 1 / 1
     - diode from VDD (gate and drain) to VDDA
     - Sets the level. At 1 / 1 the lowest level, at fs, is 934 mV, where the hold margin is still
       about three times the 100 mV row.
   * - Xbleed
     - pfet_01v8
     - 0.42 / 8
     - VDDA to a foot node, gate at VSS, n-well on VDDA
     - Draws about 4.5 nA at the cold corners, enough that the gmin leakage across the array's
       junctions does not set the level. That leakage is about 0.8 nA at the default gmin, from a DC
       solution of the same array outside the project.
   * - Xbleed_switch
     - nfet_01v8
     - 0.42 / 0.15
     - foot node to VSS, gate RET
     - Turns the bleed off outside retention, so SLEEP alone draws nothing from it.

The clamp drops most at the low supply when hot. At fs, 85 C and 1.62 V the bleed's fast PMOS is
well on and the cells leak the most, so the slow clamp carries its largest current and VDDA is
lowest (934 mV). At ff with 1.62 V the faster clamp holds 981 mV. The cold corners are where the
bleed is weakest, and that is where it must still beat gmin.

The bleed is subthreshold at -20 C and well on at 85 C, so its current grows about sixty-fold from
ss to ff. We found no single device that gives a few nA cold and stays near that hot. In single-device DC
sweeps at 1 V (not kept in the project), a diode-connected nfet_01v8 of 0.42 by 16 um sits near its
zero-temperature-coefficient point but already draws 0.5 to 0.7 uA. The kit's models stop at 20 um,
and at ss and -20 C the nfet_01v8 model fails its own parameter check (negative Eta0) at 20 um.

Level, settling and currents
----------------------------

The level bench (``bench/retention_level.sp``) holds 256 bit cells, sixteen words of sixteen, on
the block's VDDA. Read wordlines are low and every RBL sits at VDD. With the header on, the bench
writes every word and then writes word 0 inverted alone, which flips 16 cells and gives the dip on
VDDA. RET rises 1 us later, and the bench runs to 150 us. It averages VDDA and the currents over
the last 10 us, first at the default gmin of 1e-12 S and then at 1e-15 S, and the figures below
are from the second run. Four cells are checked for their data at the end.

.. list-table:: Retention level and currents, 256 cells (runs ret_final_retention_level_CORNER)
   :header-rows: 1

   * - Corner
     - Level (mV)
     - Level at gmin 1e-12 less 1e-15 (mV)
     - Settling (us)
     - Array, retention (nA)
     - Array, VDDA at VDD (nA)
     - Header off (nA)
     - Block from VDD (nA)
     - Write dip (mV)
   * - tt, 1.80 V, 25 C
     - 1077.8
     - 0.36
     - 1.8
     - 0.012
     - 0.60
     - 7.6e-6
     - 62.8
     - 57.3
   * - ss, 1.62 V, -20 C
     - 948.3
     - 2.60
     - 10.0
     - 0.0017
     - 0.18
     - 9.0e-10
     - 5.0
     - 39.7
   * - ff, 1.98 V, 85 C
     - 1225.8
     - 0.13
     - 0.75
     - 4.37
     - 9.13
     - 0.027
     - 292.2
     - 80.6
   * - sf, 1.62 V, -20 C
     - 1001.8
     - 3.03
     - 9.5
     - 0.0097
     - 0.16
     - 7.7e-10
     - 4.4
     - 36.3
   * - fs, 1.62 V, 85 C
     - 933.9
     - 0.38
     - 2.2
     - 5.49
     - 8.29
     - 0.026
     - 57.1
     - 59.1
   * - ff, 1.62 V, 85 C (outside CI, run ret_final_retention_level_ff_v162)
     - 980.6
     - 0.36
     - 2.0
     - 3.55
     - 6.07
     - 0.023
     - 62.5
     - 58.3

"Array, VDDA at VDD" is the array's current over the 0.5 us before RET rises, with the header on.
"Block from VDD" is all that the block draws in retention: the bleed, the array's current and the
header's leakage. Settling is the time from RET rising until VDDA is within 10 mV of its level. Every
checked cell held its data at every corner.

The project's rows on this bench ask for a level of at least 850 mV, a gmin difference of at most
5 mV and settling within 100 us. The gmin difference is largest at the cold corners, 3.0 mV at sf,
where the bleed's 4.4 nA faces about 0.8 nA of gmin current. The bench's VDDA has only the cells'
own capacitance. The column wiring in the macro adds more, which slows settling in proportion, and
10 us at ss leaves room for that.

Note that retention as built draws more than it saves. With hvt pull-ups the array takes only 9.1 nA
from VDDA at ff with VDDA at 1.98 V, and 4.4 nA at the retention level, while the bleed alone draws
almost 0.3 uA there. At tt the array's 0.6 nA becomes 0.012 nA, and the block draws 63 nA. The
bleed is what the gmin row costs, so any saving from retention would need a bleed that stays at a
few nA when hot.

Noise margin in retention
-------------------------

The noise-margin bench (``bench/retention_snm.sp``) has the retention block with one word of 16 cells
on VDDA. It settles for 100 us after RET rises, takes VDDA as the level, and then sweeps the
butterfly of two open-loop half cells supplied at that level, with the wordline low and the write
bitline at VDD. ``tools/snm.py`` reads the butterfly. Mismatch is drawn for the cells and for the
block, so each sample has its own level. One word stands in for the array to keep the 150 runs
cheap. Its level is within 3 mV of the 256-cell level at every corner (936.7 against 933.9 mV at
fs, the largest difference, runs ret_final_retention_snm_fs and ret_final_retention_level_fs).

``tools/snm_tail.py`` reads a run's ``spec/values.csv`` and gives the mean less 4.6 sigma of the
samples at each corner.

.. list-table:: Hold noise margin in retention, 30 samples a corner (run ret_snm)
   :header-rows: 1

   * - Corner
     - Least sample (mV)
     - Mean (mV)
     - Sigma (mV)
     - Mean less 4.6 sigma (mV)
   * - tt
     - 390.2
     - 438.6
     - 19.7
     - 348.1
   * - ss
     - 309.3
     - 355.1
     - 20.8
     - 259.3
   * - ff
     - 460.3
     - 492.5
     - 13.1
     - 432.3
   * - sf
     - 249.8
     - 299.8
     - 22.4
     - 196.7
   * - fs
     - 294.2
     - 334.3
     - 21.9
     - 233.7

The row retention_snm asks for at least 100 mV in every sample. The least is 249.8 mV, at sf
sample 13, where the slow pull-up is weakest at -20 C. To find where the level row should sit, we ran
sf with VDD lowered until the level came down to 848 mV (``--at vdd=1.36``, run ret_snm_sf136). The
least sample was then 183.3 mV, and the mean less 4.6 sigma 132.4 mV. The level row's 850 mV keeps
the margin there, with room for the whole array's extra pull at the hot corners.

Planted fault
-------------

``tests/faults/bleed_width_length_swapped.patch`` types the bleed as 8 um wide and 0.42 um long.
On a patched copy of the project the level bench gave 772 mV at fs (run fault_bleed in that copy),
which fails the level row, and 877 to 947 mV at the other corners. The noise-margin row alone would
not catch it. In the same copy the least of 30 samples at fs was still 207.2 mV, at a level of
766 to 779 mV (run fault_bleed_snm_fs).

Cost
----

.. list-table:: CPU time of one run (user and system, runs ret_final_BENCH_CORNER)
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - sf
     - fs
   * - retention_level (s)
     - 33.7
     - 46.7
     - 38.7
     - 36.5
     - 41.1
   * - retention_snm, one sample (s)
     - 4.6
     - 5.1
     - 4.9
     - 4.9
     - 5.1

The 30-sample run of the noise margin at all five corners took 597 CPU seconds (run ret_snm), and the
level bench at all five about 3.3 CPU minutes. Most of the level bench's time is spent expanding the
kit's subcircuits for 256 cells, which grows faster than the cell count.

What was not run
----------------

Everything here is on the schematic, with no wiring on VDDA. The block is not yet in the macro's
top level, so no whole-macro bench has run with it, and the 2 us wait after RET falls was not
simulated. The level was run at the five locked corners and at ff with 1.62 V, not at the other
crossings.
