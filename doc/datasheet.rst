DQ write lane datasheet
=======================

The lane sends one DQ bit and its strobe from a GDDR-style memory controller to a DRAM ball at
16 Gb/s NRZ, pseudo-open-drain into 50 ohm to VDDQ, quarter-rate clocked from four 4 GHz phases.
It is a pre-layout design on ASAP7 FinFETs at 0.7 V for core and VDDQ, simulated in ngspice on
the kit's predictive models. No figure here comes from an extracted layout, because no analog
layout is drawn; wire loads are estimated and shown at twice their estimate. Every figure names
the run that made it and says whether it comes from the schematic netlists or the real-number
model. The channels and the package are the project's own models, and no compliance with a
standard is claimed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD, VDDQ
     - Temperature
     - On-die R and C
     - ZQ resistor
   * - tt_25c
     - typical
     - 0.700 V, 0.700 V
     - 25 C
     - nominal
     - 240.0 ohm
   * - ss_105c
     - slow
     - 0.665 V, 0.665 V
     - 105 C
     - +20 %
     - 242.4 ohm
   * - ff_0c
     - fast
     - 0.735 V, 0.735 V
     - 0 C
     - -20 %
     - 237.6 ohm

Mismatch is drawn on every FinFET as a threshold offset of 10 mV sigma, one draw for each device
line of the netlist whatever its fins. The train bench checks three fixed seeds (1, 10, 14) and the
lane runs seed 1. Wire is estimated on every net at 0.15 fF for each load pin that the net
reaches on the flattened lane, and at least 0.15 fF a net, scaled by the corner's wire setting. A
load pin is an input of a leaf cell (one pin, however many gates it reaches inside), a unit of a
leg group, or a gate, resistor or capacitor placed in a level, and each net inside a leaf cell is
one local route. CK2G carries the input of the logic's clock root (BUFx4_ASAP7_75t_R of the flow's
platform, 0.58 fF in its FF Liberty), and each DRAM slicer's output a capture flip-flop. The DQ pad
carries 79 pins (11.9 fF), the predriver outputs dp and dn 63 pins each (9.5 fF), and the clock
phases 3 to 6 pins.

The crossed corners that the specification's ranges allow are run outside CI by ``make crossed``
(``tools/crossed.py``): ss at 0 C; ff at 105 C with both supplies at 0.665 V; VDD at 0.665 V with
VDDQ at 0.735 V and the reverse, at ss_105c and ff_0c; ss with R and C at -20 %; ff with R and C
at +20 %.

Lane on transistors
-------------------

The figures below are from three runs of the lane bench on the landed design at commit 984ba75
(``lane4_tt_25c``, ``lane4_ss_105c`` and ``lane4_ff_0c``, each ``signoff sim signoff/lane.toml lane
--corner C --at wire=1``), schematic, seed 1, on the codes the logic found on the model at each
corner. Each run carries 280 bits of PRBS7 with all seven aggressors switching and compares 263 of
them. A run of that length shows only that those bits were received, and the error-rate estimate
is the model's, in the README's results.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_25c
     - ss_105c
     - ff_0c
     - Limit
   * - Errors / bits compared
     - 0 / 263
     - 0 / 263
     - 0 / 263
     - 0, at least 254 bits
   * - Eye height at the DRAM pad
     - 119.1 mV
     - 104.3 mV
     - 132.0 mV
     - at least 80 mV at ss_105c
   * - Eye width at VREF
     - 0.752 UI
     - 0.728 UI
     - 0.788 UI
     - at least 0.50 UI at ss_105c
   * - Eye at its centre, transistors against model
     - 121.7 against 129.0 mV, 5.9 %
     - 106.0 against 115.6 mV, 9.0 %
     - 131.0 against 140.3 mV, 7.1 %
     - at most 20 %
   * - Energy per bit: DCDLs, muxes, DQ driver and termination
     - 0.312 pJ
     - 0.267 pJ
     - 0.343 pJ
     - at most 0.8 pJ at tt_25c

These runs use the wire estimate of the operating conditions (0.15 fF for each load pin that a net
reaches). Before that estimate, the CI run at commit 467fa25 gave eye heights of 120.4, 105.7 and
133.6 mV and eye widths of 0.764, 0.744 and 0.808 UI at tt_25c, ss_105c and ff_0c.

Energy per bit by block, from the same runs (the strobe pair holds its DCDL4s, strobe mux,
predrivers, legs and both terminations; the monitor is off in mission mode):

.. list-table::
   :header-rows: 1

   * - Block
     - tt_25c
     - ss_105c
     - ff_0c
   * - Clock phases and DCDL0..3
     - 0.021 pJ
     - 0.018 pJ
     - 0.027 pJ
   * - Serializer
     - 0.006 pJ
     - 0.005 pJ
     - 0.007 pJ
   * - Predrivers
     - 0.022 pJ
     - 0.019 pJ
     - 0.026 pJ
   * - DQ driver and termination
     - 0.216 pJ
     - 0.196 pJ
     - 0.233 pJ
   * - Strobe pair
     - 0.534 pJ (66.9 % of the total)
     - 0.489 pJ (67.4 %)
     - 0.586 pJ (66.7 %)
   * - Total
     - 0.798 pJ
     - 0.726 pJ
     - 0.877 pJ

The total leaves out the ZQ replica and its VDDQ/2 divider. Both replica strings stay biased across
VDDQ whenever the ZQ codes are set, mission mode included, and no run of the lane measures their
current, because the lane deck holds neither.

Supply bounce
-------------

The lane prints the peak-to-peak of each die rail against the board's ground over the PRBS run,
and the spread of equal edges' crossing times at both pads. The strobe's spread is the rails' alone,
because it is periodic on its own line; the DQ's also holds crosstalk and ISI from more than three
bits back, so it bounds the bounce jitter from above. The figures are from the lane runs above
(commit 984ba75, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_25c
     - ss_105c
     - ff_0c
   * - Die VDDQ, VSS, core VDD, core VSS, peak to peak
     - 26.4, 23.5, 23.6, 23.5 mV
     - 23.4, 20.9, 20.8, 20.9 mV
     - 30.0, 29.4, 29.1, 29.4 mV
   * - Strobe edge spread rms, controller pad and DRAM pad
     - 0.47, 0.77 ps
     - 0.55, 0.81 ps
     - 0.41, 0.89 ps
   * - DQ edge spread rms, controller pad and DRAM pad
     - 0.64, 1.56 ps
     - 0.74, 1.54 ps
     - 0.50, 1.66 ps

The rails at commit 634fbe5, whose channel returned the board line on the board's ground, swung 72,
54 and 88 mV on the die's VDDQ at the three corners; that return was reverted.

The die's rails move together: the core's VSS sits on the die's VSS grid, so VSS to core VSS is
zero. What costs eye is the
part that does not move together. DR4 measures it as the eye at the DRAM pad with the nine
drivers on the package against ideal rails on the same codes: 0.74, 4.85 and 1.39 mV at tt_25c,
ss_105c and ff_0c (``make dr4`` at commit 634fbe5, schematic), against the plan's 5 mV. Under the
wire estimate on every net, ``make review`` in the CI run of 30a60a0 gave 4.21 mV at ss_105c, where
the plan sets it; the other two corners were not rerun.

Package and supplies
--------------------

The byte's signal balls stand in one row at 0.8 mm pitch with a VSS ball between every two signal
balls and at both ends (G S G S ... G) for the coupling; the package's VSS path still models 6
balls where that map needs 11 (see below). Each supply ball is 0.55 nH and 110 mohm with its via and plane
share. The core's VSS balls land on the die's one VSS grid with the byte's.

.. list-table::
   :header-rows: 1

   * - Net
     - Balls
     - Inductance
     - Resistance
   * - DQ0 to DQ7, DQS_t, DQS_c
     - 10
     - 188 pH loop (ball and via)
     - ..
   * - VSS of the byte
     - 6
     - 91.7 pH
     - 18.3 mohm
   * - VDDQ
     - 6
     - 91.7 pH
     - 18.3 mohm
   * - core VDD
     - 4
     - 137.5 pH
     - 27.5 mohm
   * - core VSS
     - 4
     - 137.5 pH
     - 27.5 mohm

Each die rail (VDDQ and core VDD) carries 1 nF of bulk decoupling through 0.6 ohm and 200 pF
local, both scaled with the corner's R and C. The DRAM's rails, VREF source and
termination are ideal on the board's ground: the DRAM is its own die with its own package, so its
supply noise is not in these figures.

Channel and signal integrity
----------------------------

.. image:: channel_loss.png

The DQ channel is a 42-section RLGC ladder fitted to 9.0 dB of loss at 8 GHz, with half shunts at
both ends and a two-cell ball and via section at each end (9.71 dB with both pads). The controller's
ball and via, the board line and the DRAM's ball all return on one reference, which the lane ties
to the die's VSS. The figures below are from the channel bench at tt_25c (ngspice AC of the channel model).

.. list-table::
   :header-rows: 1

   * - At 8 GHz
     - Bare
     - With pads
     - With pads, coupling doubled
   * - Far-end crosstalk from one neighbour
     - -35.3 dB
     - -33.8 dB
     - -27.8 dB
   * - Near-end crosstalk from one neighbour
     - -30.5 dB
     - -31.8 dB
     - -25.3 dB

The input impedance is 51.7+2.3j ohm at 8 GHz and 57.4+1.6j ohm at 16 GHz (S11 -23.0 dB at
16 GHz), measured without pads with every other line end in 50 ohm.

The coupling comes from a stated geometry, computed in ``tools/channel_fit.py``. The route is an
edge-coupled stripline (er 3.6, planes 300 um apart, strips 165 um wide with 150 um gaps, 50.2 ohm),
whose even and odd impedances (Cohn) give a coupling of 0.0664 to each neighbour and 0.0024 across
the victim, equal for L and C. Ball and via are one round conductor, 0.15 mm in radius and
0.45 mm high, in a uniform dielectric; their loop inductances come from the partial inductances
of round wires with the VSS balls tied as the return, and their C follows from L with the pad
bringing each ball to 50 ohm. That gives a loop L of 188 pH for a middle DQ ball and a coupling of
0.0605 (L) and 0.0336 (C) to a neighbour. The stressed case doubles every coupling coefficient.

Crossed corners
---------------

Each block's shortest bench ran once at each crossing (``tools/crossed.py run``, as ``make
crossed`` runs it, schematic, seed 1): the block decks behind the model with the logic trained on
their model, the FFE deck of the driver, the serializer's DR1 deck and the DRAM strobe receiver's
DR7 deck. A bench whose deck takes none of a crossing's settings is the locked corner's run. The
runs are on the wire estimate for every net, at commits 51c1b32 to d2d394b, which differ in the
bench scripts and the DR7 deck only, and ss_0c ran again at 30a60a0.

At seven crossings every block works and every FFE row and plan figure is met, and the logic trains
without a flag in at most 28.1 us. At ss and 0 C the DR7 deck first found no operating point with
the DRAM's capture flip-flops on the receiver's clocks; with the receiver's latch held while the
operating point is solved it works there (duty 50.85 %, swing 103.0 %). The DRAM receiver's
stage-noise deck, one of the block decks behind the model's noise budget, still finds no operating
point at ss and 0 C under either bias, so no model was trained at that crossing; that case is listed
in ``signoff/pending``. The least margins are DR1's 20.4 ps against 20 ps at ss with VDDQ high (the
ss_105c run, since the DR1 deck takes no VDDQ) and the DR7 swing of 92.1 % against 90 % there.

.. include:: crossed_corners.rst

Doubled wire loads
------------------

The table below gives each row's worst figure and margin at wire=1 and wire=2 at each corner,
from the runs that its note names (``make wires`` makes the whole table in one run, about 280 CPU
minutes). Three of its runs were not made: the train bench at tt_25c and ff_0c and the lane at
ff_0c, each with wire=2, so those cells are empty. A row's figure is printed at every corner that
its bench ran, including corners where the row is not judged.

At ss_105c the doubled wire takes the eye from 104.3 to 86.9 mV and the width from 0.728 to
0.700 UI, and every bit is still received. Two figures that CI judges at wire=1 miss at ss_105c
with wire=2: the quadrature error of seed 10 reaches 2.27 ps against 2 ps, and the model's eye at
the centre is 115.5 mV where the transistors' is 94.5 mV, 22.2 % against 20 %. Neither cause was
analysed in these runs. The stretch
row's 50 +-1 % duty misses at ss_105c and ff_0c even at wire=1: 48.90 % at ss_105c in seed 14's
fourth alignment, where the model gives 48.85 %, and 48.97 % at ff_0c in seed 10's first alignment,
where the model gives 49.34 %. The duty row's 48.5 to 51.5 % is met.

.. include:: wire_margins.rst

DRAM model
----------

The DRAM's strobe receiver reads DQS_t alone against VREF. DQS_c is driven, routed and terminated
exactly like DQS_t, so the pair draws the same current and bounces the rails as a pair would, but
no receiver reads it. VREF reaches the slicers through the DRAM's VREF tap (2 kohm and 2 pF).
