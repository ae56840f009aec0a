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
       49.1 to 51.0 % over the three corners and seeds in the CI run of 467fa25 (row duty met). The first
       runs found a second source of rise-fall skew that one DCC cannot take out, an even-odd
       difference in the 4:1's gate stacks, fixed in the cell (design failure notes, serializer).
       The logic bench trains with the model's delta at +-3 and +-6 ps, the even and odd
       boundaries 5 ps apart, and passes. The train run with a planted predriver skew is not
       built (pending).
   * - DR3
     - serious
     - ZQ as one comparison at VDDQ/2 plus the comparator offset put the pull-up below 43.2 ohm in
       about one seed in three.
     - ZQ is the difference of two conversions, the replica node against an on-die VDDQ/2 divider,
       through the same switch and comparator.
     - The train bench prints ``zq_pullup_ohm`` and ``zq_pulldown_ohm`` at every corner for
       seeds 1, 10 and 14, on the codes the logic finds converting through the model's monitor,
       whose switch, filter, R-2R and comparator are measured on transistors under the same
       seed. Seed 10's comparator offset is -35.2 mV at tt_25c, 2.9 sigma of the 11.3 mV spread
       over seeds 1 to 40 (``make seed-scan``, ``doc/seeds.rst``). The logic bench trains with
       +-30 mV of comparator offset and lands both replicas within 2 % of their targets
       (passes).
   * - DR4
     - fatal
     - 0.3 nH per rail with 100 pF on die rang at 650 MHz with Q near 10 and closed the DQ eye by
       83 to 97 mV with nine drivers switching.
     - Package network of at most 0.1 nH and 20 mohm per rail (six balls each) with 1.2 nF of
       on-die decoupling, 1 nF of it damped by 0.6 ohm; fixed aggressor PRBS phases.
     - ``make dr4`` (``bench/supply.py``): the DQ and strobe drivers with their predrivers and
       seven aggressors on the byte's rails, against ideal rails, at three corners (plan: at most
       5 mV at ss_105c; -2.45 mV, met). ``make dr4-lane`` runs the transistor lane at ss_105c
       twice on the same 20 words and codes, aggressors switching and quiet, and prints the
       change: 0 errors in 143 bits each, 103.9 against 104.5 mV and 0.752 against 0.780 UI, so
       the aggressors cost 0.6 mV and 0.028 UI (schematic, run of commit 2060fc2, 17 CPU min). It
       runs by hand, because inside the lane bench the quiet run added 8.5 CPU min to CI.
   * - DR5
     - serious
     - The vertical eye budget came to 79 mV against the 80 mV row, and 77 mV with ZQ at +10 %.
     - ZQ within +-2 %, supply noise and crosstalk budgeted separately, and the link budget run
       term by term before the transistor lane.
     - The train bench runs the statistical link budget (``model/link_budget.py``) on each
       seed's model at every corner and prints every term: main cursor, worst and rms ISI,
       crosstalk, supply, the deterministic jitter of each boundary, slicer offsets and aperture,
       sampling offset, 0.5 ps rms of random jitter and 1 mV rms of noise, and ``ber_log10`` of
       the worst of the eight DQ. ``make long-run`` checks the estimate against errors counted on
       the model at raised noise and jitter (``doc/long_run.rst``).
   * - DR6
     - serious
     - The strobe position is defined modulo one UI of an unknown delay; a 45 ps DCDL4 left a gap,
       and the model had no strobe path delay.
     - DCDL4 covers at least 1.1 UI at ff_0c with a step of at most 1 ps at ss_105c; the strobe is
       placed from the measured strobe-minus-DQ timing.
     - The DCDL block deck prints the DCDL4 range and step at every corner; the lane bench prints
       ``strobe_offset_ps`` from the DQ eye centre: -0.2, 1.8 and 3.3 ps at tt_25c, ss_105c and
       ff_0c. The logic bench places the strobe with the eye centre near DCDL4 code 3 and near
       code 124, within 2.8 ps of the centre (passes).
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
       ripple and settling; today it runs in ``make params`` at tt_25c only. ``make dr8`` trains
       the logic on the model at 484 points of true duty and spacing error over +-3 LSB with
       +-30 mV of comparator offset: worst final errors 0.63 % and 0.87 ps against the plan's
       1.2 % and 1.6 ps, no miss (``doc/dr8_sweep.rst``, model figures on the nominal
       parameters).
   * - DR9
     - moderate
     - Figures with only an upper bound pass when signed or averaged.
     - Every value printed under its row's name and judged: duty per alignment, quadrature error
       as a magnitude per UI. The train bench judges duty and quadrature for one mismatch seed
       (1) and loops over three seeds for ZQ only.
     - ``tests/test_measure.py`` and ``tests/test_dr1_post.py``: negative errors, the worst value
       first and last, garbled inputs that must fail. Passing, with three listed misses in the DR1
       post script (see the README).

Second review: calibration on the model
---------------------------------------

After the first lane landed, the plan's calibration, model and verification sections were
revised, and a reviewer who had no part in the revision worked cases through it by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - DR10
     - serious
     - The trims and the duty and quadrature checks ran with DCDL4 at its default code, a strobe
       phase that mission mode never uses, and the strobe's rail bounce moves the DQ crossings
       with alternating sign (0.4 ps at the eye centre, 2.7 ps a quarter UI off).
     - The rows are checked with every code trained, DCDL4 included; the bounce is a budget line
       of 0.25 ps at the placed code.
     - The train bench checks duty and quad_error with every code trained, DCDL4 included. The
       strobe is now a complementary pair (``doc/strobe.rst``): with the single-ended strobe the
       supply deck gave up to 2.08 ps over one UI and 1.50 ps at the phase where training placed
       it at tt_25c; with the pair the supply deck (hand runs, ``make dr10``) gives at most
       0.21 ps over eight phases at three corners, and the train bench prints the alternation at
       the placed code of seed 1 (CI run of ef35bed: 0.02, 0.02 and 0.13 ps at tt_25c, ss_105c and
       ff_0c). Duty and quadrature then missed only for one seed each. Open: the supply deck's
       DQS_c has ideal edges, so the pair's own skew from the two DCDL4 copies is not in the
       figure (fourth review, SR1 and SR2; pending, dr10_strobe_bounce).
   * - DR11
     - serious
     - W0 + W2 - A4 sees the rise-fall skew only at boundaries 0 and 2, so with the odd boundaries
       5 ps from the even ones one 1100 alignment ends near 48 %.
     - Δ0 + Δ2 and Δ1 + Δ3 are measured from equal-duty frames and DCC zeroes their sum; the
       even-odd difference is read back (EVEN_ODD).
     - The logic bench trains with Δ of +-3 and +-6 ps, even and odd boundaries 5 ps apart, and
       checks EVEN_ODD against the model's skew (passes). The train bench prints Δ0..3 of the
       transmitter pattern run (the 4:1 and predriver on transistors) and their even-odd
       difference for each of its three seeds at every corner (``dr11_delta_ps_b0..3``,
       ``dr11_even_odd_ps``).
   * - DR12
     - serious
     - With FFE off during the strobe sweep the eye at the DRAM pad at ss_105c can be smaller than
       a slicer's 2-sigma offset, so no DCDL4 code passes.
     - FFE is off only while frames are converted and is set before the sweep.
     - The logic sets ffe_p in step 3, before the sweep, and the logic bench trains with slicer
       offsets of +28 and -28 mV and FFE from the first link budget (passes). The train bench's
       seed 14 gives the rise slicer -13.8 mV at tt_25c, 2.4 sigma of the 6.2 mV spread over
       seeds 1 to 40, and the logic must train it without train_fail at every corner, or the
       bench fails.
   * - DR13
     - serious
     - A tap resistance that changes 3 % between the pad's levels made W0 + W2 - A4 read 4.7 LSB
       of false Δ.
     - Δ comes from frames of equal duty, and the model takes the monitor's transfer at the
       frames' levels.
     - The logic converts only equal-duty Δ frames, and the model weights each level by its tap
       resistance. The logic bench trains with a 3 % level dependence (passes). The train bench
       prints, for every seed and corner, the model's average of each of the six check frames
       against the transistors' at the same codes, both through the monitor's measured transfer,
       in LSB (``dr13_frame_error_lsb_*``, ``bench/frame_agreement.py`` and the harness's
       ``+frame_report``). CI run of ef35bed: worst of six frames 0.8 to 3.4 LSB over three seeds
       and three corners, the 1100 frames the largest and 00000000 and 11111111 within 0.9 LSB.
   * - DR14
     - serious
     - Joining DCDL4 code 127 to code 0 jumps by the whole range, not one UI, and placed the strobe
       14 ps off centre for about one path delay in five.
     - One UI in codes is the distance between two failing runs' centres, and a centre is moved
       by whole UIs to stay in range.
     - The logic bench places the strobe with the eye centre near code 3 and near code 124
       (passes, within 2.8 ps of the centre). Two failing runs clear of both ends fit in the range
       only at a few eye phases, so the logic falls back on UI_CODES (third review below).
   * - DR15
     - serious
     - The revised bench flow came to about 216 CPU minutes for sign-off, and a circuit fault
       rerunning the train bench at three corners added about 96.
     - Block decks within 8 CPU minutes a corner and seed, at most three workers a bench, the
       model-row fault a command fault at one corner.
     - Every bench's CPU minutes and the CI time are in the closing notes. ngspice spends about
       12 µs a BSIM-CMG device evaluation and takes about one point a picosecond, so a transient
       of the lane costs 3.5 to 4 CPU s a UI, not the 1 s a bit the plan assumed
       (``doc/notes.rst``, CI over its time). With smooth bench clocks, shorter pattern runs,
       280 PRBS bits and the DR10 sweep out of CI, a clean-clone run of 828802a took 56 minutes and
       310 CPU minutes with two other ngspice processes beside it (its DR1 review run stopped on a
       time-out, mended); the complementary strobe then added about 30 % to every transient that
       carries the strobe, and the CI run of ef35bed took 59.5 minutes and 380 CPU minutes (train 59 to
       65, lane 39 to 48 CPU minutes a corner). With the quiet-aggressor run out of CI, pattern runs
       launched a frame earlier, cheaper block decks and every sign-off bench run started at once, the
       clean-clone CI run of 4374b4d took 27.3 minutes and 194 CPU minutes (train 29 to 33, lane 19 to
       24 CPU minutes a corner), on a machine that runs a deck about 1.6 times as fast. Met on that
       machine. The 8-minute budget for a seed's block decks and pattern run holds (about 5.8 CPU
       minutes); the 10-minute budget for the train bench's transistor checks at a corner does not
       (three check runs of 3.2 to 4.5 CPU minutes).

Third review: the training logic
--------------------------------

The logic and its documentation (``doc/training.rst``) depart from the plan in places: a register
port and train_step on the ports, ZQ trials allowed to convert outside the monitor's range, codes
clamped at the ends of their ranges, a settling wait before every conversion, and a fallback to
the UI_CODES register when the strobe sweep shows fewer than two failing runs clear of both ends.
A reviewer who had no part in the logic worked the corner cases through the documentation and the
RTL, by hand and with about 330 runs of the harness on the synthetic parameters.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - TR1
     - serious
     - With Δ of 8.5 and 3.5 ps on alternate boundaries and DCC at 0.8 ps a code, DCC reached
       code 15 with 2 LSB of sum left (duty 49.2 and 51.2 %) and the step failed with cause 3,
       while the mirror case at code 0 trained.
     - At code 0 or 15 DCC is done when the sum is at most 3 LSB, and sets bit 6 of STATUS.
     - The logic-bench case ``dcc_end_small_residual`` (a skew that DCC code 15 leaves 0.5 ps short
       on every boundary) trains with DCC at 15 and bit 6 set, and ``dcc_end_large_residual``
       (3 ps short) fails in step 2 (both pass).
   * - TR2
     - moderate
     - With the ZQ resistor shorted every trial was kept, ZQ ended at 63 and training finished
       with a 30.5 ohm driver, and with it open the fault showed only in step 2.
     - A ZQ search that keeps every trial or none fails step 1 with cause 9.
     - The logic-bench cases ``zq_resistor_shorted`` and ``zq_resistor_open`` fail in step 1
       (passes).

Cases that held: the strobe placement with DCDL4 ranges of 72.6, 79.3 and 88.2 ps and eye centres
over a whole UI (48 runs, within 3.8 ps of the centre, UI_CODES wrong by up to 11 %), ZQ from 30 to
59 units at both supply extremes with +-30 mV of offset (within 1.7 % of 48 ohm), QEC and DCC
over 0.7 to 1.4 ps a DCC code with +-4 ps of clock skew (quadrature error at most 0.5 ps), the
worst training time (six passes, 32.7 µs), comparators stuck at 0 and 1, and train_start at 56
instants and reset at 10. Not run by the review: the Icarus reset test, synthesis, and anything
on transistors. Whether 125 cycles of SETTLE cover the transistor monitor's settling was not
checked.

Fourth review: the complementary strobe
---------------------------------------

The strobe became a complementary pair (``doc/strobe.rst``). A reviewer who had no part in the
change worked cases through it by hand and with about 42 CPU minutes of runs (a deck of
strobe_tx alone over seeds 2 to 16 at DCDL4 codes 0, 64 and 127 at tt_25c and six seeds at
ss_105c, and the supply deck with DQS_c's edges moved by +-2 ps). The seeds of that deck sample the
mismatch distribution and do not reproduce the lane's seeds.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - SR1
     - serious
     - The supply deck drives both strobe predrivers from ideal complementary sources, so the
       alternation it prints carries only the drivers' own pair skew (0.45 to 0.87 ps). The two
       DCDL4 copies, the predrivers and the mux give 1.07, 1.43 and 1.77 ps sigma of mean pair
       skew at codes 0, 64 and 127 (tt_25c), most of it from the delay lines.
     - Record DQS_c in the check run, print the pair's skew at the placed code for every seed,
       and move the supply deck's DQS_c edges by it or run the deck with the whole strobe_tx.
     - A unit test that a given skew moves DQS_c's source edges by that amount and sign; the train
       bench printing the pair skew and the placed alternation for three seeds at three corners.
       Open (pending, dr10_strobe_bounce).
   * - SR2
     - moderate
     - The budget holds only where the strobe is placed. Moving DQS_c by 1 ps changed the
       alternation by 0.024 ps at the placed phase and by 0.35 to 0.37 ps 8 ps after an even DQ
       crossing (tt_25c), where a 1-sigma seed gives 0.53 ps. At the placed phase 3 sigma at code
       127 gives about 0.14 ps.
     - One DCDL4 ahead of a matched splitter, so that the delay lines' mismatch is common to both
       pads, or a stated reliance on the placed phase.
     - The pair-skew deck over at least 20 seeds at three corners and codes 0, 64 and 127. Open.
   * - SR3
     - moderate
     - The model and the link budget still add a single-ended strobe's rail bounce (8.5 mV peak to
       peak on the model's die VSS with the nominal parameters), about 2.4 mV off the model's eye
       and +-1.2 mV on the slicers' thresholds, which the transistors no longer have.
     - Count the pair as one pull-down always on and drop the strobe's edge terms.
     - The model's die VSS flat with DQ and aggressors idle; model_eye_error_pct at three corners.
       Open.
   * - SR4
     - moderate
     - Every transient that carries the strobe gains 312 transistors and about 30 % of its time.
     - Count it in the CPU arithmetic; the single-DCDL4 topology of SR2 saves 128 of them.
     - The CI run of ef35bed took 59.5 minutes against 45 (DR15); the run of 4374b4d took 27.3
       minutes on a faster machine with the strobe pair unchanged. The single DCDL4 comes with
       DR22. Open.
   * - SR5
     - minor
     - DQS_c's termination (about 7.1 mA half the time, 2.5 mW at tt_25c) was left out of the
       pair's stated cost. The energy row as defined includes the second DCDL4 and mux stage.
     - State the full cost.
     - ``doc/strobe.rst`` now states it; the lane's energy at tt_25c went from 0.280 to
       0.304 pJ/bit in CI. Done.
   * - SR6
     - minor
     - Nothing reads DQS_c: the DRAM's strobe receiver reads DQS_t alone, and board coupling
       between the pair is not modelled.
     - Say in the datasheet that the DRAM model's receiver is single-ended and DQS_c a balancing
       line, or make that receiver differential.
     - DR7 and the strobe parameters on the pair. Open, for the datasheet.
   * - SR7
     - minor
     - strobe_mux is a leaf block of 68 transistors written in SPICE inside ``spice/strobe_tx.sp``
       rather than an xschem cell.
     - Draw it as ``cells/strobe_mux.sch`` and list it in the benches' cells.
     - Open.
   * - SR8
     - minor
     - Stale status text and a mislabelled phase in the strobe's documentation.
     - Correct them.
     - This table, DR10 above and ``doc/strobe.rst``. Done.

Cases that held: strobe_mux matches mux41 device for device and one clock edge drives both
outputs, the mux adding 0.24 ps sigma; training's sweep and the DR14 wrap-around see only DQS_t;
the die's VSS bounce in DR4 at tt_25c fell from 84.0 to 57.1 mV peak to peak; the parked reference
of the supply deck holds, since the pair's level current shifts even and odd crossings alike.

Fifth review: the trained lane
------------------------------

After the transistors ran on the model's codes at every corner, the netlists, benches, waveforms,
logic and model were read again, and cases were run on the model (about 60 trainings with edited
parameter files, the long run at half its noise, two planted logic bugs applied to a copy) and on
the block decks. The plan was changed for every finding, and a reviewer who had no part in the
revision worked cases through it by hand (RV1 to RV5, folded into the fixes below). DR21 and DR22
concern the duty and quadrature rows, which have three recorded attempts, so they are built once
the specification stands.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - DR16
     - serious
     - Comparator at -42 mV, DCDL0..3 stepping 0.36 ps back at code 33 and the strobe path a
       quarter UI late: the sweep judged each code on 8 words, saw a one-code passing island,
       measured a UI of 9.5 codes and placed the strobe 15.25 ps before the eye centre with
       train_done raised and no flag.
     - 16 words a code, every second code swept with the codes beside run edges filled in; a
       passing run counts at 4 codes or more; a measured UI more than 25 % from UI_CODES fails
       (cause 11); the codes max(2, run/4) either side of the placed code pass again (RV3).
       UI_CODES is 104, from the DCDL4 deck at three corners (99.4 to 109.3 codes a UI).
     - Logic-bench cases ``backward_step_strobe_0..7_eighths`` (the state at eight strobe delays
       over one UI), ``eye_centre_near_code_0/3/10/117/124/127`` and ``dcdl4_70_codes_a_ui``
       (cause 11), and ``tests/test_strobe_placement.py`` (an Icarus bench on pass-fail maps for
       the 4-code rule, both sides of the 25 % window and the clamp). Every case places the strobe
       within 1.8 ps of the model's eye centre or flags; the old logic misses 6 of the new checks.
       Open: with one failing run cut by both ends, an error in UI_CODES moves the strobe by half
       the difference without a flag (at most 1.5 ps on this DCDL4).
   * - DR17
     - serious
     - One DCDL0..3 code 0.36 ps below the code before it near the trained codes, comparator at
       +-42 mV: QEC circled one code about 32, 18, 49, 28 and failed after six passes (cause 5).
     - One step factor for all four DCDLs, halved in any pass where a spacing changes sign, and
       each DCDL's rounding remainder carried so that none freezes alone (RV4). Six-pass cap kept.
     - Logic-bench cases ``backwards_step_c19/28/33/48_comparator_plus/minus_42mv``: all eight
       converge in 2 to 4 passes (the old loops fail the code-28 +42 mV case). A wider run of the
       QEC step on the model (230 trainings) failed 5 times with the old loops and never with the
       new ones. Done.
   * - DR18
     - serious
     - DCC's choice inverted in a copy moved nominal DCC from 6 to 5 and every case still passed;
       the step time-outs add up to 47 µs against the 40 µs row.
     - Every training case is checked against the best codes that the harness finds on the same
       model file (DCC over its range, each DCDL within 3 codes), within one frame LSB; the whole
       training has its own 40 µs time-out (cause 10).
     - ``slow_conversions_total_timeout`` ends by cause 10 at 40.004 µs;
       ``tests/test_logic_patches.py`` applies the two deliberate-bug patches of ``tests/cases/``
       to a copy, and each makes the bench report failures (DCC inverted in ``delta_minus_3ps``,
       QEC inverted in ``nominal``). Open: on the nominal file DCC codes 5 and 6 are 0.22 LSB
       apart, closer than a conversion can order them, so the inverted choice is caught only where
       the bracketing codes differ by more than one LSB.
   * - DR19
     - serious
     - The error rate, below 1e-40, was set by the budget's floors of 1 mV and 0.5 ps, which
       nothing measured, while at ss_105c the margin is the noise.
     - The block decks measure every random term at each corner and seed (slicer noise by
       ``.noise`` at mid-integration over the integration window, termination and VREF noise, DQ
       and strobe path jitter stage by stage at each stage's own trip, core-supply delay
       sensitivity times a stated 2 mV rms). The budget takes the larger of each sum and the least
       values, prints both, and prints the noise and jitter margins to 1e-12.
     - The train bench of the CI run of bc47923 at three corners and three seeds: noise 1.60 to
       1.94 mV rms and jitter 1.20 to 2.12 ps rms measured, ber_log10 -14.2 (seed 14 at ss_105c)
       to below -40, least margins 4.3 mV and 2.4 ps (seed 14 at ss_105c); ``make long-run`` at
       ss_105c counted 143 and 31 errors against estimates of 125 and 22 at 18 and 16 mV, and none
       at the measured noise (``doc/long_run.rst``); ``tests/test_noise.py`` and
       ``tests/test_link_budget.py``. Done.
   * - DR20
     - moderate
     - The model's eye was taken at its placed instant and the transistors' at theirs, 4 to 9 ps
       apart, and moving the model's instant over that span changed its eye by 8.5 %.
     - Both eyes at their own centres on the same PRBS7 bits by the same functions, both
       eye-height profiles over +-10 ps printed.
     - ``model_eye_error_pct`` in the lane bench of the CI run of bc47923: 6.9, 8.4 and 8.3 % at
       tt_25c, ss_105c and ff_0c, and 15.1 % at ss_105c with doubled wire loads. Done.
   * - DR21
     - serious
     - The model is anchored at mid codes while the rows are judged at the trained codes; one DCDL
       table stands for four lines and one DCC for four unequal Δk.
     - Re-anchoring at the trained codes, four DCDL tables, a fall trim for each boundary.
     - Not built. duty and quad_error are met without it: 49.1 to 51.0 % and at most 1.95 ps over
       three corners and seeds in the CI run of 467fa25.
   * - DR22
     - serious
     - The two DCDL4 copies of the complementary strobe add 1.1 to 1.8 ps sigma of pair skew that
       the DR10 figure leaves out.
     - One DCDL4 ahead of a matched splitter.
     - Not built: dr10_strobe_bounce stays pending.
   * - DR23
     - serious
     - The core rails are ideal on node 0 while the legs sit on the package's rails; no corner has
       VDD and VDDQ at opposite ends.
     - The core on its own package path; crossed supply corners.
     - Built: the core on four VDD and four VSS balls, its VSS on the die's one VSS grid, the
       rails printed by the lane (see the sixth review). The lane at tt_25c, ss_105c and ff_0c at
       634fbe5 met every row. The crossings run by ``make crossed`` at 634fbe5. Open: the per-pin wire
       estimate on every net, under which the lane at ss_105c misses two rows.
   * - DR24
     - moderate
     - The supply decks searched their own ZQ and ran FFE 0 and DCC 8 where the lane runs FFE 12 and
       DCC 6; DR4 judged the near eye against the die's VSS.
     - The supply decks run their own block decks and train the logic on that model; DR4 judges
       the closure at the DRAM pad and prints the near figure beside it.
     - ``make review`` (DR4 at ss_105c on ZQ 50/48, FFE_P 12, DCC 6): closure 4.04 mV at the DRAM
       pad against the plan's 5 mV, near figure 1.55 mV on the same run (hand run of 93af86a). Done.
   * - DR25
     - moderate
     - At ss_105c the four sampling instants sat +8.4, +7.3, +5.6 and +2.8 ps from their eye
       centres, and the quadrature row bounds each UI, not the sum of two.
     - The lane prints each instant's offset from its own UI's eye; the budget takes each of the
       model's four instants with its own slicer and UI.
     - The lane's ``sample_offset_ps_*`` in the CI run of bc47923 (+4.0, +6.3, +5.2 and +1.0 ps at
       ss_105c) and the budget's four offsets at every corner and seed.
       Open: the model's strobe edges follow the DQ's own trimmed boundaries, so its four instants
       lie within 2 ps of each other and miss the transistors' spread; this is part of DR21.
   * - DR26
     - moderate
     - The energy figure leaves out the strobe pair, and VREF was an ideal source.
     - The strobe pair's energy is printed beside the row's; VREF reaches the slicers through the
       DRAM's VREF tap (2 kohm, 2 pF).
     - ``strobe_energy_pj_per_bit`` in the lane bench (0.50 pJ/bit at tt_25c beside the row's
       0.30); the tap moved the tt_25c eye by 0.03 mV and carries 0.12 mV of kickback. Done.

Sixth review: corners closed
----------------------------

The channel, the package and the core's supply were rebuilt, the wire estimate was extended to
every net on a branch, and one reviewer who had no part in the revision worked cases through the
new rules by hand (netlists flattened and counted by a script outside the project, couplings
recalculated, no deck run). Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - R1
     - serious
     - A mismatch rule of 10 mV for one fin falling by Pelgrom's law gives every larger device less
       than the specification's 10 mV: the comparator's input device 3.5 mV, a slicer side of
       24 fins 2.0 mV, and seed 10's comparator offset falls from -35.2 to -11.7 mV.
     - Not taken into the lane. The lane keeps one 10 mV draw for each device line. A rule that
       scales with size and never gives a matching device less than 10 mV is still to be chosen.
     - Open. The block decks of seeds 1, 10 and 14 under the area law are recorded on the branch
       (comparator -15.0 to -4.6, -35.2 to -11.7, 10.7 to 3.7 mV).
   * - R2
     - moderate
     - Under a new mismatch rule or new devices ahead in the draw order, seeds 10 and 14 may no
       longer be the comparator's and the slicer's seeds beyond 2 sigma.
     - A seed scan with any change of rule or draw order.
     - Open with R1; the lane's draw order is unchanged here.
   * - R3
     - moderate
     - The per-pin wire estimate counts a net again at each level it crosses (ck0 26 units where a
       flat count gives 17, the DQ pad 238 where it gives 157).
     - Either state the estimate as one wire segment a pin at each level, as a route into a cell
       and its route inside are two wires, or count once on the flattened net.
     - Counted once on the flattened net: each net's wire is placed at the level where it is
       local, from a table of the load pins inside every block's ports (``tools/parasitics.py``,
       ``build/spice/pins.txt``), with cases in ``tests/test_tools.py``. ck0 now carries 3 pins
       and the DQ pad 79, since a leaf cell's input is one pin. Done.
   * - R4
     - minor
     - A MOS-capacitor slice with drain and source on one net counts two pins.
     - Count it once.
     - A drain or source is no load pin, and a MOS capacitor's gate is one pin. Done.
   * - R5
     - moderate
     - The ball map puts a VSS ball between every two of the ten signal balls and at both ends
       (11), while the package modelled 6.
     - The byte's package carries the map's 11 VSS balls (50 pH, 10 mohm), the count taken from
       the generator's map.
     - Built at 634fbe5 with a test holding the package to the map, then reverted with R6. Open.
   * - R6
     - moderate
     - Every shunt of the ladders returned on the die's VSS, the DRAM's ball included, so a bounce
       of the die's VSS reached the DRAM pad 4.5 ps after the step instead of after the line.
     - The controller's ball and via return on the die's VSS; the board line and the DRAM's ball
       on the board's ground.
     - ``tests/test_channel_return.py`` (ngspice): a 20 mV step on the die's VSS reaches the DRAM
       pad 165.5 ps later, against 168 ps of line delay. Lane at ss_105c at 634fbe5: 0 errors,
       104.6 mV, 0.700 UI, 8.8 %. Reverted: in the CI run of 2885aae the link budget's supply term
       for seed 14 at ss_105c rose to 77.8 mV and its error rate stayed over 1e-12 at every noise,
       so the train bench failed; the model's rail step under the new return is the suspect,
       since the transistor eye rose. Open.
   * - R7
     - minor
     - The closure of DR4 is measured on a VSS of more balls than the first plan stated.
     - The datasheet gives the ball counts beside DR4's figures.
     - ``doc/datasheet.rst``. Done.
   * - R8
     - minor
     - The receiver's stage-noise trip is held to a node that its feedback holds equal to its
       output, so that check cannot fail; the second bias was found to change only the loop
       residual (within 3.9 mV of 5 mV).
     - Hold that stage to a fixed level.
     - The stage's loop forces couple_n through 1 ohm and holds rise at VDD/2, and
       ``tests/test_noise.py`` fails it at its self-bias level. Params bench at tt_25c at a61bb08:
       rise at 350.3 mV (341.1 mV self-biased before), receiver stage jitter 1.025 ps rms against
       1.023 ps. Done at tt_25c, the other corners not run.
   * - R9
     - minor
     - The DRAM's rails, VREF and termination are ideal, so the DRAM's own supply noise is in no
       figure.
     - Stated in the datasheet beside the package.
     - Done.

The per-pin wire estimate on every net is now in the lane (ports, nets between blocks, leg units
counted mult times, ck2g loaded by the flow's clock-root buffer, the DRAM slicers by their capture
flip-flops). The branch i15-wires was not merged; its count put a pin on every gate inside the leaf
cells as well, which the design failure notes describe.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - L1
     - serious
     - The logic added FFE's units to the ZQ units on the DQ driver: 38.2 to 39.3 ohm in mission
       mode, 5.41 dB at ss_105c.
     - main_pu and main_pd from the logic.
     - Rows zq_pullup_mission and zq_pulldown_mission; ``driver_codes_added.patch``. Done.
