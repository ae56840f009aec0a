Mismatch seeds
==============

Every transistor of the lane carries a threshold offset ``delvtrand = agauss(0, mismatch_sigma, 1)``
with ``mismatch_sigma`` = 10 mV. ngspice draws the offsets in instance order under
``.option seed=N``, which ``Corner.head`` in ``bench/deck.py`` writes into signoff's header. A deck's
draws are therefore fixed by its seed and its netlist. The seed that a set of model parameters
stands for is the seed passed to ``run_deck`` in ``bench/model_params.py``, which the train bench
sets to the seed itself (the ZQ table deck draws seed + 1000).

The train bench loops over fixed seeds. Besides seed 1, which gives the nominal parameters, we want
a seed whose monitor comparator lies beyond 2 sigma of its offset distribution and one whose DRAM
slicer does, so that the logic is trained on transistor offsets as large as it must absorb.

Seeds
-----

.. list-table:: Offsets from the full block decks, schematic, tt_25c
   :header-rows: 1

   * - Seed
     - Use
     - cmp_offset_mv
     - slicer_offset_mv
     - slicer_fall_offset_mv
   * - 1
     - nominal parameters
     - -15.01 (-1.12 sigma)
     - -1.17 (-0.38 sigma)
     - 3.52 (+0.29 sigma)
   * - 10
     - comparator beyond 2 sigma
     - -35.20 (-2.90 sigma)
     - 3.52 (+0.38 sigma)
     - 13.36 (+1.99 sigma)
   * - 14
     - rise slicer beyond 2 sigma
     - 10.65 (+1.15 sigma)
     - -13.83 (-2.44 sigma)
     - 2.58 (+0.12 sigma)

Sigma is taken over seeds 1 to 40 of the scan below (schematic, tt_25c):

=====================  =======  =========
Offset                 Mean     Sigma
=====================  =======  =========
cmp_offset_mv          -2.36    11.31
slicer_offset_mv       1.16     6.15
slicer_fall_offset_mv  1.86     5.77
=====================  =======  =========

Sigma is the sample standard deviation (n - 1) over the seeds, and a seed lies beyond 2 sigma where
its offset is more than 2 sigma from the mean. With 40 seeds sigma itself is uncertain by about
11 %, which seed 10 clears easily and seed 14 by about a fifth. Seeds 26 (comparator, +2.68 sigma)
and 39 (fall slicer, -2.31 sigma) are the next ones beyond 2 sigma.

Scan method
-----------

``make seed-scan`` runs ``tools/seed_scan.py``. It takes signoff's header for each corner from its
own run of the short ffe bench and the cell netlists from ``build/cells`` in the library's order,
as signoff's ``cells.spice`` holds them, and runs at most two ngspice processes at once.

A scan deck keeps the title line and the netlist part of ``bench/blocks/monitor.sp`` or
``bench/blocks/dram_rx.sp`` line for line, under the same header, so every transistor draws the same
offset as in the full deck. Only the analysis is replaced:

- In the monitor deck an operating point at code 130 gives the R-2R level, and the full deck's
  12-step bisection on the ZQ reference input finds the comparator's trip point to 0.03 mV. The
  full deck reads the ladder level from its slow DAC transient instead, by which time the ladder
  has settled.
- The receiver deck keeps its own analysis up to the line that prints the two slicer offsets, which
  is the reference run and the 7-step bisection (0.47 mV steps). The sampling instant, aperture and
  clock-to-q searches are left out. A change to the deck's time steps or operating point therefore
  reaches the scan as well.

The scan took 7.7 CPU minutes for 40 monitor decks and 10.9 for 40 receiver decks, against about
1.6 and 1.2 CPU minutes for one full deck of each. The full decks at tt_25c gave the scan's
offsets at seeds 1, 10 and 14 within 0.03 mV (the tool's limit is 0.3 mV), the difference being one
step of the comparator's bisection.

The scan's offsets are stored in ``build/seed_scan/scan_tt_25c.txt`` with a hash of both scan
decks, the cells and the hand-written levels. A stored scan is used again only for the same hash,
and a change during a run starts the scan again. A deck that ngspice fails on gives no offsets for
its seed. Such a seed is left out of sigma and never picked, and the tool stops if more than a tenth
of the seeds fail.

Scan table
----------

Scan decks, schematic, tt_25c, seeds 1 to 40 (offsets in mV):

====  =============  ================  =====================
Seed  cmp_offset_mv  slicer_offset_mv  slicer_fall_offset_mv
====  =============  ================  =====================
   1         -15.01             -1.17                   3.52
   2           3.41              8.67                  -4.92
   3           6.14              0.23                   3.98
   4           7.49              7.73                   5.39
   5          -0.51             -7.27                  -8.67
   6          -3.30            -11.02                   1.17
   7         -11.41             -4.45                  -1.17
   8           4.35              0.70                   3.05
   9          17.30             -2.11                  -2.11
  10         -35.17              3.52                  13.36
  11          -5.49             12.42                  -9.14
  12         -11.67              6.33                  -2.58
  13          -9.04             -2.11                   2.58
  14          10.68            -13.83                   2.58
  15          -4.03             -9.61                   3.52
  16           2.21              2.11                   4.92
  17          -3.76              6.80                  11.48
  18          -4.44              0.23                   3.98
  19           2.36             -4.45                   4.92
  20           2.62              3.52                   4.45
  21          15.42              5.39                  -4.92
  22          -2.53             11.02                  -2.58
  23          -6.52             10.55                   2.58
  24         -13.61              8.20                  -1.64
  25          -4.47             -0.70                   5.86
  26          27.96             -0.70                   0.70
  27         -12.79             -3.98                   3.05
  28           4.41              9.61                   7.73
  29          13.23              3.52                  -1.17
  30         -12.17             -2.11                  11.02
  31          -7.19             -0.23                  11.95
  32          -3.38              3.52                   4.45
  33         -22.75              3.98                   4.92
  34           6.87              5.39                  -2.11
  35           1.51             -2.11                   2.11
  36           1.57              0.70                  -5.86
  37          -9.86              1.17                   2.11
  38          -2.07              5.39                  -3.05
  39         -14.14             -0.23                 -11.48
  40          -6.72             -8.20                  10.55
====  =============  ================  =====================

Offsets at the corners
----------------------

The full monitor and receiver decks, run through ``run_deck``, give these offsets (schematic, in mV,
with the deviation in units of the tt_25c sigma above):

=======  ====  ====================  ====================  =====================
Corner   Seed  cmp_offset_mv         slicer_offset_mv      slicer_fall_offset_mv
=======  ====  ====================  ====================  =====================
tt_25c      1  -15.01 (-1.12 sigma)  -1.17 (-0.38 sigma)   3.52 (+0.29 sigma)
tt_25c     10  -35.20 (-2.90 sigma)  3.52 (+0.38 sigma)    13.36 (+1.99 sigma)
tt_25c     14  10.65 (+1.15 sigma)   -13.83 (-2.44 sigma)  2.58 (+0.12 sigma)
ss_105c     1  -15.60 (-1.17 sigma)  -1.17 (-0.38 sigma)   3.05 (+0.21 sigma)
ss_105c    10  -35.26 (-2.91 sigma)  3.05 (+0.31 sigma)    13.83 (+2.07 sigma)
ss_105c    14  10.03 (+1.10 sigma)   -14.30 (-2.51 sigma)  2.58 (+0.12 sigma)
ff_0c       1  -14.46 (-1.07 sigma)  -0.70 (-0.30 sigma)   3.05 (+0.21 sigma)
ff_0c      10  -34.73 (-2.86 sigma)  3.05 (+0.31 sigma)    13.83 (+2.07 sigma)
ff_0c      14  10.85 (+1.17 sigma)   -14.30 (-2.51 sigma)  2.58 (+0.12 sigma)
=======  ====  ====================  ====================  =====================

The offsets move by at most 1.2 mV between corners, so seed 10 keeps its comparator near
-2.9 sigma and seed 14 its rise slicer near -2.5 sigma at ss_105c and ff_0c as well. Sigma was not
measured at those corners.
