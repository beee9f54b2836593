Crossings
=========

The locked corners pair slow transistors with cold and low supply, and fast ones with hot and high
supply. The crossings below pair them the other way, and move the passives against the
transistors, to find a block that only works where the corners happen to help it. ``make
crossings`` runs each block's shortest bench once at every crossing, outside CI:

- the timing bench (bench/timing.sp): the whole macro with the extracted column, which exercises
  the control, row decoder, write drivers, output latches, ladder and bias;
- the column bench (bench/column.sp): the drawn column alone;
- the offset bench (bench/offset.sp): the sense amplifier on its schematic, 10 fixed-seed mismatch
  samples;
- the hold noise-margin bench (bench/snm.sp): the bit cell's halves on their schematic, 10 samples.

Supply and temperature crossings are the locked corners run ``--at`` another temperature or supply.
The passives crossings need corners that the lock does not have, so they live in
``crossings/hinread_crossings.toml`` and ``crossings/hinread_column_crossings.toml``.

Results
-------

All runs are of the design as committed with this note. The figures are the worst over the bench's
reads (timing and column) or over the samples (offset, noise margin).

.. list-table:: Supply and temperature crossings
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, 85 C
     - ff, 1.98 V, -20 C
     - ff, 1.62 V, 85 C
   * - timing bench errors
     - 0
     - 0
     - 0
   * - access (ns)
     - 4.42
     - 2.13
     - 3.17
   * - write (ns)
     - 0.18
     - 0.08
     - 0.20
   * - stored-1 margin (mV)
     - 116.5
     - 187.8
     - 139.0
   * - VREF below its tap at LAT (mV)
     - 7.2
     - 10.4
     - 9.7
   * - column bench errors
     - 0
     - 0
     - 0
   * - column stored-1 margin (mV)
     - 128.1
     - 169.6
     - 134.8
   * - offset sigma, 10 samples (mV)
     - 7.46
     - 6.70
     - 10.70
   * - least hold SNM, 10 samples (mV)
     - 635
     - 692
     - 576

Runs: crossing_timing_ss_hot, crossing_timing_ff_cold, crossing_timing_ff_low for the timing
bench, crossing_column_* for the column bench and crossing_cells_* for the offset and noise-margin
benches. The column bench runs here were made with an earlier version of that bench, which set the
cells by ``.ic`` instead of writing all 16 words first (Column testbench); the present version was
not run at the crossings.

.. list-table:: Passives against transistors (crossing configurations)
   :header-rows: 1

   * - Figure
     - ss transistors, low res and cap, 1.62 V, -20 C
     - ff transistors, high res and cap, 1.98 V, 85 C
   * - timing bench errors
     - 0
     - 0
   * - access (ns)
     - 4.82
     - 2.33
   * - write (ns)
     - 0.30
     - 0.16
   * - stored-1 margin (mV)
     - 143.0
     - 176.9
   * - VREF below its tap at LAT (mV)
     - 10.8
     - 5.8
   * - column bench errors
     - 0
     - 0
   * - column stored-1 margin (mV)
     - 132.5
     - 172.6
   * - offset sigma, 10 samples (mV)
     - 5.21
     - 15.25
   * - least hold SNM, 10 samples (mV)
     - 658
     - 641

Runs: crossing_timing_passives, crossing_column_passives, crossing_cells_passives (ss) and
crossing_cells_passives_ff (ff).

What the crossings found
------------------------

Every read and write was right at every crossing, on the macro and on the drawn column alone, and
the hold noise margin stays above 570 mV. Access stays under 4.9 ns.

The offset sigma rises above 6 mV at all three supply and temperature crossings, to 10.7 mV at ff,
1.62 V and 85 C, and to 15.3 mV with ff transistors against high resistors at 85 C. The offset row
is specified at tt, where it is 5.52 mV, so no row fails, but it shows where the sense amplifier is
weakest. Where it is worst the pair's integrating gain before LAT falls to 1.2 to 1.4 (offset bench
figure ``gain``), so the latch's own mismatch is barely divided down; its share, referred to the
input, has a sigma of 14.5 mV (ff, 1.62 V) and 19.1 mV (ff, high resistors) (figure
``latch_offset_mv``). With high resistors at ff the bias current is low and the pair's outputs sit
at 1.83 to 1.88 V, close to the 1.98 V rail (figure ``common_mode``). Ten samples give the sigma to
within about 25 %. The cure is the one named in
the sizing note for the 4 mV stretch row: larger latch input devices (candidate C1 there). It is
listed in ``signoff/pending`` and not mended yet.

VREF sits 10.4 mV below its tap at ff, 1.98 V and -20 C, and 10.8 mV with ss transistors against low
passives, just past the project's quarter-step row, which is judged at the locked corners on the
macro bench (Design review, R17).
