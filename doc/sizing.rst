Sizing of the sense path, ladder and bias
=========================================

Sense amplifier
---------------

Each column senses its read bitline (INP) against VREF (INN) with an NMOS pair (M1, M2) loaded by a
pfet_01v8_lvt current mirror (M3 diode-connected on the M1 side, M4 on the output side). A cascoded
tail sinks about 34 uA at tt while TAIL is high. The tail source and cascode keep their gates on VBN
and VBC at all times, and a foot switch under the tail source, driven by TAIL, gates the current.
The foot drops 5 to 8 mV over the corners, and the bias diode sits on a copy of it at one eighth of
its width, which drops 6.5 to 10 mV (tools/tail_op.py, run on 2026-12-25). An equalising switch
shorts the two pair outputs while EQ is high. When LAT rises a StrongARM latch, whose input devices
are driven by the two pair outputs, resolves, and two inverters give OUTP and OUTN, both low at
reset.

.. list-table:: Device sizes (um)
   :header-rows: 1

   * - Device
     - Type
     - W / L
     - Reason
   * - M1, M2
     - nfet_01v8
     - 10 / 0.5
     - threshold mismatch, measured offset sigma
   * - M3, M4
     - pfet_01v8_lvt
     - 10 / 0.5
     - headroom at 1.62 V, settling of the mirror node
   * - balance load on the output node
     - pfet_01v8_lvt
     - 10 / 0.5
     - equal capacitance on both pair outputs
   * - tail source
     - nfet_01v8
     - 8 copies of 1 / 0.5
     - 8 units of the bias diode, equal widths for a ratio that holds at every corner; small gate
       area, because the foot moves its source at every read
   * - tail cascode
     - nfet_01v8
     - 8 / 0.15
     - Vdsat, small gate capacitance on VBC
   * - foot switch
     - nfet_01v8
     - 4 / 0.15
     - under 10 mV at the tail current
   * - keep-alive
     - nfet_01v8
     - 0.5 / 2.5
     - 0.9 to 1.35 uA between reads over the corners (tools/tail_op.py), so the common source and
       the mirror rest near their operating points
   * - latch inputs
     - nfet_01v8
     - 2 / 1
     - latch mismatch
   * - latch cross-coupled pair
     - nfet_01v8, pfet_01v8
     - 1 / 0.3
     - latch mismatch against speed

Mirror size and settling
~~~~~~~~~~~~~~~~~~~~~~~~

While TAIL is low the pair outputs float up to VDD, so at every read the mirror node must slew
down by about half a volt with the tail current alone. A first cut with 20 um2 mirror devices
(W 40 um, L 0.5 um) was still 40 mV from its final level when LAT rose, 2.1 ns after TAIL, and
the mirror's own time constant was near 1 ns. We therefore keep the mirror at 5 um2 a device and
take the lost mismatch back in the pair. Note that the threshold of pfet_01v8_lvt rises steeply with
length in this PDK (0.65 V at 1 um against 0.48 V at 0.5 um for 20 uA at 1.62 V, typical), so a
longer mirror device costs headroom as well as speed.

Latch kickback
~~~~~~~~~~~~~~

When LAT rises, the latch input devices couple the same charge into both pair outputs. The diode
node carries both mirror gates and the output node almost nothing, so the output node drops several
times further, which moved the trip point by about +90 mV in the first cut. A dummy lvt device with
the mirror's gate area is placed on the output node so that the kickback is common mode. It halves
the pair's integrating gain before LAT, which was measured at about 3.2 with the dummy in place.

Offset budget
~~~~~~~~~~~~~

The budget follows the specification's formula with the measured operating point at tt
(ID 20.5 uA a side, gm1 351 uA/V, gm3 188 uA/V) and the threshold coefficients of the PDK's
mismatch tables at the nearest measured size (4.15 mV um for nfet_01v8 at 5 um by 0.5 um,
10.1 mV um for pfet_01v8_lvt). The geometry terms are set to zero because those tables give only
the threshold. The latch figure is the sigma of the latch trip point at its own inputs from the
offset testbench (8.2 mV), divided by the measured gain of 3.19. The terms were printed by
tools/offset_budget.py from these figures:

.. list-table:: Offset terms at tt
   :header-rows: 1

   * - Term
     - sigma (mV)
   * - pair threshold
     - 2.62
   * - mirror current, dVT3 gm3/gm1
     - 3.43
   * - latch, referred to the input
     - 2.57
   * - total
     - 5.02

The budget was worked at the operating point of the first tail, gated at the cascode gate; the
foot-switched tail of eight units runs about 17 uA a side at tt, and the budget has not been
reworked for it. The offset testbench gives 5.08 mV sigma over the 40 fixed-seed samples of the
offset row at tt with the present tail (``signoff sim signoff/hinread.toml offset --corner tt``, run
fourth_offset_tt; 5.31 mV with the first tail), against the specification's limit of 6 mV. A mirror
of twice the area (20/0.5) was tried and gave 6.47 mV over 16 samples, because its larger node
halves the pair's integrating gain and so doubles the latch's share. The stretch row of 4 mV is not
met. The mean trip point is 25 mV below VREF (mean of the 40 samples of run fourth_offset_tt),
because the ramped bitline has fallen further by the time the pair's output has caught up. This shift favours a stored 1 and costs a stored 0 the same
amount of margin.

Headroom
~~~~~~~~

The least VDS minus Vdsat during the 0.5 ns between EQ falling and LAT rising, with the bitline
ramped from VDD to 80 mV either side of VREF, is shown below (mV). The side of the pair that loses
the signal goes into triode at code 0, which keeps the decision right.

.. list-table:: Saturation margin at 1.62 V and -20 C
   :header-rows: 1

   * - Corner, code, RBL - VREF at LAT
     - M1
     - M2
     - tail source
     - tail cascode
   * - sf, 0, +80 mV
     - -70
     - 150
     - 141
     - 436
   * - sf, 0, -80 mV
     - 93
     - -92
     - 134
     - 363
   * - sf, 7, +80 mV
     - 82
     - 448
     - 127
     - 264
   * - sf, 7, -80 mV
     - 198
     - 383
     - 123
     - 196
   * - ss, 0, +80 mV
     - -17
     - 207
     - 118
     - 409
   * - ss, 0, -80 mV
     - 186
     - -68
     - 112
     - 337
   * - ss, 7, +80 mV
     - 164
     - 472
     - 106
     - 222
   * - ss, 7, -80 mV
     - 305
     - 383
     - 103
     - 153

These runs used the PDK's corner sections with their nominal resistors, and the first tail, gated
at the cascode gate; they were not repeated for the foot-switched tail. The macro bench prints the
least VDS in the sense window at every corner (``vds_m1_mv`` and the others) for the present tail.

Bias
----

Each bias line is a res_high_po resistor of 0.35 um by 230 um from VDD, through a PMOS switch that
opens in SLEEP, into a diode-connected NMOS. VBN comes from a 1 um by 0.5 um diode, one unit of
the eight that make a tail source, over an always-on copy of the foot switch at one eighth of its
width, and VBC from a 0.5 um by 6 um diode, whose larger VGS leaves the tail source about 0.25 V of
VDS. Both lines are pulled to VSS in SLEEP and decoupled by nfet_01v8 capacitors of 10 um by 6 um,
six on VBN and two on VBC. VBN carries more because every read moves the channel charge of 16 tail
sources, and because VBN sits close to the threshold, where a MOS capacitor gives well under its
full 0.5 pF. There is no start-up circuit because nothing is self-biased.

.. list-table:: Sense amplifier supply current (tail and keep-alive) and bias supply current,
   operating point, TAIL high, both inputs at VREF of code 3 (tools/tail_op.py, run on 2026-12-25)
   :header-rows: 1

   * - Corner
     - Sense amplifier (uA)
     - Bias supply current (uA)
   * - tt, 1.80 V, 25 C
     - 35.2
     - 7.2
   * - ss, 1.62 V, -20 C
     - 28.9
     - 6.0
   * - ff, 1.98 V, 85 C
     - 40.7
     - 8.3
   * - sf, 1.62 V, -20 C
     - 29.9
     - 6.4
   * - fs, 1.62 V, 85 C
     - 28.4
     - 5.6

These were run with the PDK's nominal resistors. Under the sign-off corners the resistors move with
ss and ff, and the tail current moves with them. The tail follows the bias branch, which follows VDD
less VBN over the resistor. An earlier tail of one 4 um by 0.5 um device over a 0.5 um by 0.5 um
diode, at the same nominal current, gave 25 to 46 uA over the five processes at 1.8 V (a scratch
operating point of the bias and one sense amplifier, not kept), because narrow and wide devices
shift their thresholds differently with the corner.

Ladder
------

The ladder is 45 res_high_po units of 0.69 um by 7.4 um (4.0 kohm) from VDD to an NMOS enable of
4 um by 0.15 um, which a local inverter turns off in SLEEP. A static 3:8 decoder of NAND3 gates
drives PMOS switches of 1 um by 0.15 um, so code k puts tap k+1 on VREF.

VREF is decoupled by 5 pF of MIM (four 25 um by 25 um plates, m3_2 stacked over m3_1) to a plate
node rather than to VSS. While PRE_B is low, six 10 um pfet_01v8 switches tie the plate to VDD, so
VREF follows a supply step at once, as the precharged RBL does. When PRE_B rises the switches open
and the plate floats on 9.5 pF of nfet_01v8 capacitance (twenty 10 um by 6 um devices) to VSS, so
VREF then holds against VSS, as the floating RBL does. A MOS capacitor cannot stand in for the MIM,
because only 0.04 to 0.32 V sits across it.

.. list-table:: Ladder at tt, operating point
   :header-rows: 1

   * - Code
     - VREF (V)
     - Error against VDD - (k+1) VDD/45 (mV)
   * - 0
     - 1.7600
     - 0.04
   * - 3
     - 1.6402
     - 0.17
   * - 7
     - 1.4803
     - 0.34

The error grows by about 0.04 mV a code at tt and stays under 0.4 mV at ss and ff. The ladder draws
10.0 uA at tt. In a scratch transient of the ladder with its switched-plate decoupling, VREF was
within 0.04 mV of its target 1 us after a step from code 3 to code 0, and within 0.95 mV (tt),
1.11 mV (ss) and 1.07 mV (ff) 1 us after a step from code 0 to code 7. After SLEEP fell at code 7 it
was within 1 mV after 852 to 863 ns.

What was not run
----------------

The ladder settling and the headroom table were run at the corners named above only, in scratch
decks, before the keep-alive device was added. The offset testbench was run at tt only, as its row
asks. The VREF dip from 16 pairs turning on together is seen only through the macro bench's
``vref_error_mv``. The bias lines VBN and VBC are saved by the macro bench but have no printed
figure; their span over the reads was read from the waveforms of runs fourth_macro_tt and
fourth_macro_ss (Design failures, "VBN dip from the foot switch"), and the tail's state shows in
``vds_cascode_mv`` and ``vds_source_mv``. The latch resolution at ff was not simulated on its own.
Figures above that name no run (mirror settling, latch kickback, the ladder table and its settling)
come from scratch decks of the first cut, which were not kept.
