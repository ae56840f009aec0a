Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
was fixed in the plan, and each has a test or run in this project. "Status" says where that run
stands today; a run that is not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - DR1
     - fatal
     - The 8:4 changed all four streams on one CK2G edge, but stream i is read in UI i (main) and
       UI i+1 (post-cursor), so one stream was corrupted every cycle at any CK2G phase.
     - One retiming flip-flop per stream (streams 0 and 1 on CK270, 2 and 3 on CK90); the divider
       runs on CK90 so the 8:4 changes near 2 UI, a UI from both retiming edges.
     - ``make dr1``: the serializer deck at tt_25c, ss_105c and ff_0c prints every stream's setup,
       hold and window margin (plan: at least 20 ps) and the PRBS7 errors at both 4:1 outputs.
       Runs; figures in the README.
   * - DR2
     - serious
     - Every UI boundary is a rising clock edge, so the rise-fall delay difference of mux, predriver
       and driver cannot be moved by a DCDL; two duty loops on DCDL0 and DCDL2 fight.
     - A 4-bit DCC trim in the main predriver moves rising against falling pad edges, driven by
       W0 + W2 - A4 = 2 delta; QEC alone owns DCDL0..3.
     - The train bench trims DCC from the frame averages and prints ``duty_pct`` per alignment:
       49.6 to 50.1 % at tt_25c, 48.4 to 51.3 % at ss_105c and ff_0c (row duty pending). The first
       runs found a second source of rise-fall skew that one DCC cannot take out, an even-odd
       difference in the 4:1's gate stacks, fixed in the cell (design failure notes, serializer).
       The logic-bench case with a model delta of +-3 and +-6 ps and the planted predriver skew
       fault are not built (pending).
   * - DR3
     - serious
     - ZQ as one comparison at VDDQ/2 plus the comparator offset put the pull-up below 43.2 ohm in
       about one seed in three.
     - ZQ is the difference of two conversions, the replica node against an on-die VDDQ/2 divider,
       through the same switch and comparator.
     - The train bench prints ``zq_pullup_ohm`` and ``zq_pulldown_ohm`` for three seeds at every
       corner. Its first-cut search compares the two node voltages directly, so the comparator
       offset case and the logic-bench case with +-30 mV offset wait for the logic (pending).
   * - DR4
     - fatal
     - 0.3 nH per rail with 100 pF on die rang at 650 MHz with Q near 10 and closed the DQ eye by
       83 to 97 mV with nine drivers switching.
     - Package network of at most 0.1 nH and 20 mohm per rail (six balls each) with 1.2 nF of
       on-die decoupling, 1 nF of it damped by 0.6 ohm; fixed aggressor PRBS phases.
     - ``make dr4``: the DQ and strobe drivers with their predrivers and seven aggressors on the
       byte's rails, against ideal rails, at three corners (plan: at most 5 mV at ss_105c). Runs;
       the lane with aggressors on and off at ss_105c is not built (pending).
   * - DR5
     - serious
     - The vertical eye budget came to 79 mV against the 80 mV row, and 77 mV with ZQ at +10 %.
     - ZQ within +-2 %, supply noise and crosstalk budgeted separately, and the link budget run
       term by term before the transistor lane.
     - The train bench prints a first link budget (``link_budget_eye_mv``) from the channel's
       pulse response; the lane bench prints ``eye_height_mv`` and ``eye_width_ui``. The model's
       term-by-term budget is not built (pending).
   * - DR6
     - serious
     - The strobe position is defined modulo one UI of an unknown delay; a 45 ps DCDL4 left a gap,
       and the model had no strobe path delay.
     - DCDL4 covers at least 1.1 UI at ff_0c with a step of at most 1 ps at ss_105c; the strobe is
       placed from the measured strobe-minus-DQ timing.
     - The DCDL block deck prints the DCDL4 range and step at every corner; the lane bench prints
       ``strobe_offset_ps`` from the DQ eye centre: -0.2, 1.8 and 3.3 ps at tt_25c, ss_105c and
       ff_0c. The logic-bench wrap-around case is not built (pending).
   * - DR7
     - serious
     - An inverter receiver against VREF sits at VDD/2 while the POD strobe swings 0.43 to 0.56 V,
       so the slicers got no clock.
     - An NMOS-input differential amplifier against VREF, AC coupled into self-biased inverters.
     - ``make dr7``: the receiver on the channel's strobe waveform at three corners prints swing,
       duty (plan: 50 +-5 %) and delay. Runs; figures in the README.
   * - DR8
     - serious
     - A 0 to VDDQ reference made one LSB 0.77 % of duty and 0.96 ps of spacing, which with settling
       exceeded the duty and quadrature rows.
     - The R-2R spans 0.4 to 1.0 VDDQ (0.82 mV LSB at 0.70 V) and the filter settles to 0.1 LSB.
     - The monitor block deck prints the reference's LSB, range and linearity and the filter's
       ripple and settling at every corner. The model sweep of duty and spacing errors over +-3 LSB
       is not built (pending).
   * - DR9
     - moderate
     - Figures with only an upper bound pass when signed or averaged.
     - Every value printed under its row's name and judged: duty per alignment and seed,
       quadrature error as a magnitude per UI and seed.
     - ``tests/test_measure.py`` and ``tests/test_dr1_post.py``: negative errors, the worst value
       first and last, garbled inputs that must fail. Passing, with three listed misses in the DR1
       post script (see the README).
