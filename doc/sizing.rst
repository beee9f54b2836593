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
down by about half a volt with the tail current alone, and its time constant grows with the mirror's
gate area. A first cut with 20 um2 mirror devices (W 40 um, L 0.5 um) had not settled when LAT rose
(Design failures, "Mirror too slow to settle"), so we keep the mirror at 5 um2 a device and take the
lost mismatch back in the pair. A longer lvt device would also cost headroom, because the threshold
of pfet_01v8_lvt rises steeply with length in this PDK.

Latch kickback
~~~~~~~~~~~~~~

When LAT rises, the latch input devices couple the same charge into both pair outputs. The diode
node carries both mirror gates and the output node almost nothing, so without help the output node
drops several times further and the trip point moves (Design failures, "Asymmetric latch
kickback"). A dummy lvt device with the mirror's gate area is placed on the output node so that the
kickback is common mode. It also loads the output, so the pair's integrating gain before LAT is only
1.3 to 1.8 at the retimed edges (offset bench figure ``gain``, over the 40 samples of run
off_offset_tt).

Offset budget
~~~~~~~~~~~~~

The budget is worked at the operating point of one sense amplifier at tt with TAIL high, EQ and LAT
low and both inputs at VREF of code 3 (DC operating point of the bias and one sense amplifier, run
off_saop_tt). Each side carries 17.6 uA, gm1 is 313.7 uA/V and gm3 is 170.4 uA/V, so Vov1 = 2 ID/gm1
is 112 mV and Vov3 is 207 mV. M1 sits in moderate inversion, with VGS 0.83 V against a threshold of
0.78 V, and 317 mV of VDS above Vdsat.

The PDK's mismatch model draws more than the threshold (the oxide thickness of each device varies as
well), so the mismatch of each device was measured at its own operating point instead of being taken
from the threshold table. Pairs of the pair device (nfet_01v8 10/0.5 with its source at the common
node and its drain at the mirror node) and of the mirror device (pfet_01v8_lvt 10/0.5 at the diode
voltage) were biased side by side, eight pairs of each in every one of 40 fixed-seed samples, 320
pairs in all (run off_pairs_tt). The drain current error of each pair at the operating gate voltage
and at 100 mV more drive gives two equations of the form dI/I = dbeta/beta - (gm/ID) dVT, which split
it into a threshold shift and a current-factor error.

.. list-table:: Matched-pair mismatch at the tt operating point, sigma of the difference of two devices
   (run off_pairs_tt)
   :header-rows: 1

   * - Pair
     - dVT (mV)
     - dbeta/beta (%)
     - Correlation of the two terms as they add
     - Current error at the operating point (%)
   * - M1, M2 (nfet_01v8 10/0.5)
     - 2.42
     - 0.03
     - +1.00
     - 4.33
   * - M3, M4 (pfet_01v8_lvt 10/0.5)
     - 7.04
     - 0.91
     - -1.00
     - 5.90

Per device, the threshold figures are 3.8 mV um for the pair device and 11.1 mV um for the mirror
device. The two terms are fully correlated for both devices, so the current-factor term behaves as
a by-product of the threshold draw, which moves the current by different amounts at the two gate
voltages, and not as an independent error of W/L. For the pair it is negligible, and for the mirror
it takes back about an eighth of the threshold term. ``tools/offset_budget.py`` therefore combines
each device's two terms with the measured correlation (``rho``), and the terms below come from it
with the input ``tests/cases/budget_present_tt.toml``.

.. list-table:: Offset terms of the specification's formula at tt
   :header-rows: 1

   * - Term
     - sigma (mV)
   * - pair threshold, dVT1
     - 2.42
   * - pair current factor, Vov1/2 dWL1/WL1
     - 0.02
   * - mirror current, Vov1/2 dI3/I3 with dI3/I3 = 5.90 %
     - 3.31
   * - total, pair and mirror
     - 4.11

The offset testbench does not see these terms with the same weight, because it refers the trip
point to RBL - VREF at LAT on a ramped bitline with the read's EQ and LAT timing. The weight of each
share was measured in the testbench without mismatch by shifting one point by +10 mV and -10 mV and
reading the move of the trip point (runs off_referral_s0p01, off_referral_sm0p01, off_referral_ml0p01,
off_referral_mlm0p01, off_referral_l0p01 and off_referral_lm0p01):

- A static shift of the bitline moves the trip point 1.37 times as far, because the ramp has covered
  only part of its final value while the pair integrates.
- A shift of the gate of M4 moves it 0.23 times as far, where the static formula expects
  gm3/gm1 = 0.54. We take this to be because the mirror's error current has only the 0.48 ns between
  EQ falling and LAT rising to build up a difference, while the input signal also moves the diode
  node directly.
- A shift at the latch's input on the OUT side moves it 0.53 times as far, so the pair's effective
  gain up to the decision is 1.87, against the 1.53 that the testbench measures at LAT. The pair keeps
  integrating while the latch resolves.

The latch's trip point has a sigma of 8.24 mV at its own inputs (the forced latch of the testbench,
``latch_offset_mv`` times ``gain`` in each sample of run off_offset_tt).

.. list-table:: Offset shares as the testbench sees them at tt
   :header-rows: 1

   * - Share
     - sigma at its own point (mV)
     - Weight
     - sigma at the input (mV)
   * - pair, both terms
     - 2.43
     - 1.37
     - 3.33
   * - mirror, gate-referred (dI3/I3 times Vov3/2)
     - 6.10
     - 0.23
     - 1.43
   * - latch
     - 8.24
     - 0.53
     - 4.41
   * - total
     -
     -
     - 5.71

The offset testbench gives 5.52 mV sigma over the 40 fixed-seed samples of the offset row at tt
(run off_offset_tt), so the budget is 3 % above it. The limit of 6 mV is met.
With the present timing the latch, not the mirror, has the largest share. The testbench's own
``latch_offset_mv`` (5.38 mV sigma in that run) divides by the gain at LAT and so overstates the
latch's share by about a fifth. The mean trip point is 41.0 mV below VREF (mean of the same 40
samples), because the pair's output still lags the falling bitline. This shift favours a stored 1
and costs a stored 0 the same amount of margin.

Offset testbench timing
~~~~~~~~~~~~~~~~~~~~~~~

The testbench takes its edges from the read timing table at tt after the retiming (Read timing,
runs fifth_timing2). They are set once at the top of ``bench/offset.sp``, and the measurements
inside its control section follow them.

.. list-table:: Read edges at tt used by the offset testbench
   :header-rows: 1

   * - Edge
     - After CLK (ns)
     - After RWL (ns)
   * - TAIL rise
     - 0.64
     - -0.89
   * - PRE_B rise
     - 1.43
     - -0.10
   * - RWL rise
     - 1.53
     - 0
   * - EQ fall
     - 1.87
     - 0.34
   * - LAT rise
     - 2.35
     - 0.82

The bitline is held at VDD until RWL rises and then ramps to reach VREF plus the trial offset as LAT
rises. Before the read was retimed the testbench raised RWL 0.5 ns after TAIL and LAT 1.6 ns after
RWL, and gave 5.08 mV with the earlier equaliser (run off_offset_before_tt). When the read is
retimed again, only the edge parameters at the top of the testbench change.

Reaching 4 mV
~~~~~~~~~~~~~

The stretch row asks for 4 mV. The mirror cannot carry the reduction. Its term is dVT3 gm3/gm1, and
gm3/I3 can only fall with more Vov3, which the diode node takes from M1's VDS. M1 already has no
margin left at sf and code 0 (3 mV above Vdsat at the balanced operating point, run
off_saop_base_sf_code0). A longer lvt device raises its threshold (see Mirror size and settling),
and a wider one loads the pair outputs and lowers the gain. At the present timing the mirror's
weight is small in any case.
The latch and the pair are the shares to cut, the latch first.

Three candidates were simulated in scratch copies of the sense amplifier with the offset row's 40
samples at tt. None is adopted in the netlist.

.. list-table:: Candidate sizings for the stretch row at tt, 40 samples each
   :header-rows: 1

   * - Candidate
     - Change from the present sizing
     - sigma (mV)
     - Mean trip point (mV)
     - Run
   * - present
     - pair 10/0.5, latch inputs 2/1, cross-coupled pair 1/0.3, eight tail units
     - 5.52
     - -41.0
     - off_offset_tt
   * - C1
     - latch inputs 4/1, cross-coupled NMOS and PMOS 2/0.3
     - 4.23
     - -30.2
     - off_stretch_c1_tt
   * - C2
     - C1 and pair 20/0.5
     - 3.71
     - -46.9
     - off_stretch_c2_tt
   * - C3
     - C2 and twelve tail units with a 6 um foot switch
     - 3.93
     - -49.5
     - off_stretch_c3_tt

C1 removes most of the gap. Its latch adds about 3 fF of input gate to each pair output, which
lengthens the mirror's time constant from 249 ps to 266 ps at tt (runs off_saop_base_tt_code3 and
off_saop_c1_tt_code3), and it moves the mean trip point 11 mV closer to VREF. C2 meets 4 mV in this
run, but the sigma of 40 samples is itself uncertain by about 11 %, so the margin of 0.3 mV is not
shown. It doubles M1's gate capacitance on RBL from 24 fF to 45 fF at tt, takes M1 8 mV into triode
at sf and code 0 (balanced operating point, run off_saop_c2_sf_code0), and moves the mean trip point
6 mV further from VREF, which costs a stored 0 that much margin. Its stored 1 also arrives at LAT
22 mV closer to VREF at tt, though not at ss (table below). C3 gains nothing over C2 within the
sampling error and costs power. Its tail is 50 % larger, which adds about 17 uW at 20 MHz (an
estimate from 16 sense amplifiers at 17 uA more for 3.5 ns a read, not simulated) and takes half as
much channel charge again from VBN at every read.

.. list-table:: Cost of the candidates in the whole macro, scratch runs on the schematic
   :header-rows: 1

   * - Candidate
     - Power at tt (uW)
     - Access at tt (ns)
     - Access at ss (ns)
     - Stored 1 at LAT, tt and ss (mV)
   * - present
     - 199.0
     - 2.79
     - 4.39
     - 179, 128
   * - C1
     - 211.6
     - 2.80
     - 4.28
     - 179, 127
   * - C2
     - not run
     - 2.79
     - 4.30
     - 157, 129

Power is the power bench with the candidate's sense amplifier (runs off_power_base_tt and
off_power_c1_tt). Access and margin come from a scratch bench of two reads, word 1 and then word 0,
so that every Q toggles. Access is CLK to Q at 90 % of its swing on the slowest bit, and the margin
is the least RBL - VREF at LAT of the columns that hold a 1 (runs off_read_base_tt, off_read_c1_tt,
off_read_c2_tt and the same names with ss). The access time barely moves, because LAT is set by
the delay line. C1 costs 12.6 uW, which its larger latch nodes take at every read, and leaves 38 uW
below the limit of 250 uW. Each pair of runs compared here was made on the same netlists, which
other changes to the macro have since moved, so the columns are for comparison only.

An earlier round of three candidates, run at the timing and equaliser before the read was retimed,
pointed the same way: pair 20/0.5 gave 4.62 mV, latch inputs 4/1 on top of it 4.45 mV, and twelve
tail units on top of that 3.81 mV (runs off_stretch_a1_tt, off_stretch_a2_tt and off_stretch_a3_tt).
At that timing the mirror and the pair weighed more and the latch less.

C1 is the cheap step and brings the binding row from 5.52 mV to 4.23 mV. Only C2 reaches the stretch
row, and then without a margin that 40 samples can show, so the row stays missed on the present
netlist.

Headroom
~~~~~~~~

At the balanced operating point of the present tail (both inputs at VREF, TAIL high, EQ low), M1's
VDS exceeds its Vdsat by 317 mV at tt and code 3 and by 213 mV at tt and code 0, but by only 94 mV
at sf, 1.62 V and -20 C and code 3, and by 3 mV at sf and code 0 (runs off_saop_base_tt_code3,
off_saop_base_tt_code0, off_saop_base_sf_code3 and off_saop_base_sf_code0). Any change that lowers
the diode node (more Vov3, a longer lvt mirror) or raises the common source (a wider pair) therefore
puts M1 into triode at sf and code 0 first.

During a read the pair is driven hard, and the side that wins the signal, which carries the tail
current, pulls its output down towards the common source, so it is that side whose VDS shrinks. The
timing bench prints the least VDS of each pair device, the tail cascode and the tail source with its
foot, over the window from RWL rising to LAT, for the present tail on the extracted column:

.. list-table:: Least VDS from RWL to LAT (mV), timing bench on the extracted column
   :header-rows: 1

   * - Corner (run)
     - M1
     - M2
     - tail cascode
     - tail source and foot
   * - tt (fifth_vref_ext)
     - 476
     - 483
     - 433
     - 324
   * - ss (fifth_vref_ext)
     - 233
     - 277
     - 365
     - 227
   * - sf (fifth_vref_ext2)
     - 110
     - 103
     - 355
     - 274
   * - ff (fifth_vref_ext2)
     - 670
     - 678
     - 492
     - 435
   * - fs (fifth_vref_ext_fs)
     - 719
     - 724
     - 347
     - 283

At sf the winning device is left with about 0.1 V, at the edge of triode. It still pulls its own
output down, so the sign of the decision holds, and every read at sf was right. The macro bench prints the same
figures over all its reads (``vds_m1_mv`` and the others).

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
diode, at the same nominal current, moved far more with the process (Design failures, "Tail ratio
moved with the corner"), because narrow and wide devices shift their thresholds differently with
the corner.

Ladder
------

The ladder is 45 res_high_po units of 0.69 um by 7.4 um (4.0 kohm) from VDD to an NMOS enable of
4 um by 0.15 um, which a local inverter turns off in SLEEP. A static 3:8 decoder of NAND3 gates
drives PMOS switches of 1 um by 0.15 um, so code k puts tap k+1 on VREF.

VREF is decoupled by 10 pF of MIM (eight 25 um by 25 um plates, m3_2 stacked over m3_1) to a
plate node rather than to VSS. While PRE_B is low, six 10 um pfet_01v8 switches tie the plate to
VDD, so VREF follows a supply step at once, as the precharged RBL does. When PRE_B rises the
switches open and the plate floats on about 28 pF of nfet_01v8 capacitance (sixty 10 um by 6 um
devices, under the MIM) to VSS. A MOS capacitor cannot stand in for the MIM, because only 0.04 to
0.32 V sits across it. A 2.8 um by 2.8 um MIM from TAIL to VREF gives back the charge that the 16
common sources take through the pairs' gates as the tails turn on. With these, VREF at LAT stays
within 7.2 to 10.5 mV of its tap over the corners on the extracted column, the worst on the
all-zeros word (Design review, R17).

The worst read pattern for VREF is the all-zeros word read back to back, when all 16 pairs draw on
it at once. The macro bench reads that word four times in a row, and the droop does not build up:
in runs of 32 such reads VREF fell furthest at the second read at tt (7.80 mV) and at the first at ss
(6.40 mV), then rose by 1.3 and 2.2 mV over the rest (runs cm_m_plain_tt, cm_m_plain_ss); why it
levels off so soon was not looked into. With four such reads the droop stays
within a quarter of a ladder step at every corner's own supply: 7.80 mV at tt (10 mV), 6.40 mV at
ss, 8.55 mV at sf and 6.03 mV at fs (9 mV at 1.62 V) and 9.36 mV at ff (11 mV at 1.98 V) (runs
cm_final_macro_tt, m15_macro_C). At ff that is still above the 9 mV of a quarter step at the lowest
supply, which would need a larger capacitor or a stiffer ladder, and neither was changed.

The settle bench steps REF from 3 to 0 and then to 7, drops SLEEP, and reads after a planned wait of
1 us each time. Every read was right at tt and ss, and 1 us after each change VREF was within these
figures of its tap (run fifth_settle):

.. list-table:: VREF against its tap 1 us after a change (settle bench)
   :header-rows: 1

   * - Change
     - tt (mV)
     - ss (mV)
   * - code 3 to 0
     - -2.9 to -2.5
     - -2.7 to -2.3
   * - code 0 to 7
     - 8.6 to 9.6
     - 18.9 to 20.0
   * - SLEEP falls, code 3
     - -2.4 to -2.2
     - -1.1 to -1.0

The 10 pF capacitor settles more slowly than the 5 pF of the first cut, so a change to code 7 needs
a longer wait than 1 us at ss.

What was not run
----------------

The settle bench was run at tt and ss only. The offset testbench was run at tt only, as its row
asks. The VREF dip from 16 pairs turning on together is seen only through the macro bench's
``vref_error_mv``. The bias lines VBN and VBC are saved by the macro bench but have no printed
figure; their span over the reads was read from the waveforms of runs fourth_macro_tt and
fourth_macro_ss (Design failures, "VBN dip from the foot switch"), and the tail's state shows in
``vds_cascode_mv`` and ``vds_source_mv``. The latch resolution at ff was not simulated on its own.
The operating points, device pairs,
trip-point shifts, candidate sizings and their power and read runs of the offset sections used
scratch decks and configurations that are not kept either. The candidates were run at tt alone, C2
and C3 were not run through the power bench, and no candidate went through the macro bench.
