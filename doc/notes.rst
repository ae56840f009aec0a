Design failure notes
====================

Each entry is a failure met while building the lane, with its cause and the fix that went in.
Figures are from ``signoff sim`` runs of the schematic netlists unless an entry says otherwise.

Clock trims
-----------

Loads on both node polarities
  Switched loads on nodes of both polarities gave an ss_105c-to-ff_0c range ratio of 1.1 to 1.3,
  which would have cost either range or step. An NMOS gate load on a falling node adds almost the same
  delay at both corners (ratio 1.01), so every dcdl6 load now sits on the nodes that fall on a rising
  output edge.

Weak code drivers
  The carries into c3 to c5 were only about 0.1 ps, because the code driver's on-resistance hid part
  of the load it switched. Code drivers are now sized in a fixed ratio to their load fins.

Large load devices and mismatch
  With c5 as two 32-fin gates, the c5 carry step at seed 1 was 0.21 ps and mismatch scattered the
  steps by about +-0.34 LSB, since the threshold offset is 10 mV per device whatever its size. c5 to
  c2 are now cut into 20-fin slices. c0 is 11 fins, which evened every carry.

Slow DCDL output edge
  The dcdl6 output edge was 21 ps at ss_105c with a 3-fin taper into 10 fF. An 8/10-fin stage into a
  20/28-fin output gives 9.7 ps.

Strobe line swallowed pulses
  An 8-stage strobe DCDL lost the 62.5 ps pulse at ss_105c code 127 because its node edges were too
  slow. It now has 16 stages, and c6 to c3 are spread over all of them, because separate halves gave
  -0.65 LSB of nonlinearity even without mismatch.

Timing from rest
  Measuring from a cold start put a strobe line's first pulse 4.6 ps late at ss_105c, since the nodes
  never fully settle in steady running. The block deck's stimulus starts high, so the timed rising
  edge ends a real low, within 0.1 ps of steady state.

Serializer
----------

Weak 4:1 output stage
  A NAND4 with 3-fin pull-ups driving 3 fF took about 45 ps to reach mid-rail at ss_105c.
  A 14-fin output inverter was added.

Charge sharing in the NAND4
  At a 1-1 boundary at ss_105c the NAND4 output dipped 6 % by sharing charge with a discharged
  stack node. Adjacent branches now meet in separate even and odd NAND2 gates and a NOR2.

Rise-fall difference of the 4:1
  With balanced sizing the tree gave a rise-fall delay difference of -3.7, -5.8 and -2.6 ps at
  tt_25c, ss_105c and ff_0c, because the closing path passes two series stacks. Sizing the NOR2 at
  3 NMOS and 8 PMOS fins brought it within +-1.1 ps.

Rise-fall skew that alternated between UIs
  With DCC trimmed, the first lane trims left the 1100 duty at 49.4, 52.3, 51.0 and 52.4 % at
  tt_25c (alignments 0 to 3). The pad's fall-minus-rise skew was about 5.4 ps larger at the odd UI
  boundaries than at the even ones, and a single DCC trim, which moves every rising edge alike and
  is found from the even boundaries (W0 + W2 - A4), cannot take that out. Cause: in the 4:1 the
  falling output at an even boundary passes the odd NAND2 and the output-side PMOS of the NOR2,
  at an odd boundary the even NAND2 and the rail-side PMOS, and the two stack positions differ in
  delay. A bench of the 4:1 alone (tt_25c, no mismatch) measured -0.15, 3.93, -3.80 and 3.05 ps
  at boundaries 0 to 3. Fix: each NAND2 and the NOR2 are now two half-width stacks with the inputs
  in swapped order, same fins and input load; the same bench gives 0.40 ps at all four boundaries
  (0.0 to 1.1 ps with mismatch at seed 1).

Retimer delay spread
  The lvt flip-flop left about 1 ps of window margin, since its clock-to-q must sit between 20 ps and
  one UI less 20 ps at both extreme corners. It moved to slvt devices, which have the smallest ss-to-ff
  delay ratio of the kit's flavours (1.42 against 1.50 for lvt and 1.62 for rvt), with 1-fin clock and
  output inverters to centre the delay.

8:4 change too late
  Output buffers on the 8:4 put its change at 2.49 UI at ss_105c, 30 ps before the ck270 retiming
  edge. They were removed, and the select gates now drive the retimers directly.

Larger divider outputs made CK2G later
  Upsizing the divider outputs to 8 fins overloaded the 1-fin slave pass gate and cut the setup at
  ss_105c to 17.6 ps. The outputs went back to 4 fins.

DR1 post script read the wrong launching edge
  Tying each 4:1 output edge to the last clock rise fails once the 4:1 delay exceeds the shortest UI,
  and gave a rise-fall difference of +24.7 ps with doubled wire loads. Each edge is now tied to the
  rise that gives the delay most edges share (-1.8 ps on the same waveforms).

Driver and predrivers
---------------------

Subcircuit multiplier ignored by the FinFETs
  A leg instance with ``m=4`` measured 773 ohm instead of 481 ohm, because ngspice passes an X-line
  ``m`` to resistors and capacitors but not to the OSDI FinFETs. Writing every unit out made the
  lane about four times larger than needed, so the leg cells now take a ``mult`` parameter (from
  their symbol's template) that reaches every device and resistor.

Rise-fall trim as a skew of the two gate paths
  Skewing the pull-up gate path against the pull-down path moved the pad by only +-3 ps at tt_25c
  against +-7 ps at the predriver outputs, because a POD pad rises as soon as the pull-down releases.
  The DCC now delays rising data against falling data on both paths, by NAND edge selection.

Floating trim capacitors
  Trim capacitors behind open NMOS switches floated and the operating point failed at every stepping
  stage. They connect through transmission gates and rest at ground when idle.

Wire estimate against binary weights
  The 0.15 fF estimate on every net broke the binary weighting of the smallest trim capacitors. Each
  is now 0.2 fF below its binary value.

Post-cursor predriver too fast
  It ran 6 ps ahead of the main path. It now has five stages carrying the main path's mid-code trim
  load, within 2.4 ps at every corner.

Late pad rise at mid code
  With 2-fin data NMOS in the NOR the pad rise came 4.5 ps late at DCC code 8. At 4 fins the
  rise-fall difference is within +-1.8 ps.

Monitor
-------

Comparator hysteresis
  A NAND latch driven from the StrongARM's regeneration nodes loaded them unequally by state, and
  decisions stuck even at 1.7 mV overdrive. Buffer inverters ahead of a NOR latch fixed it.

Offset against common mode
  With an slvt pair and an 8-fin tail one seed's offset moved from 3.7 to 30 mV between 0.4 and
  1.0 VDDQ, because the pair left saturation near VDDQ. An rvt pair with a 2-fin tail holds it.

Kickback through the reference
  The R-2R's 200 kohm output took -50 mV clock kicks while the filter capacitor held the other input,
  so decisions were wrong by tens of mV. A 200 kohm balance resistor and 1 fF on each input make the
  kick common mode.

Reference linearity set by its divider
  The ladder's current changes with code, so the 0.4 VDDQ divider must have a source resistance under
  0.001 of the ladder's. This sets the 0.93 mA the divider draws.

Integration method
  With trapezoidal integration the ladder showed settling tails lasting nanoseconds that an AC
  analysis does not have. The monitor deck uses Gear integration.

DRAM receiver
-------------

DC-coupled strobe receiver
  Two resistor-loaded stages into inverters gave 60 % duty at tt_25c, 73 % at ss_105c and no full
  swing at ss_105c, because the second stage's common mode (0.44 V) sat far above the inverter
  threshold (0.35 V). The amplifier is now AC coupled into self-biased inverters, which also cancels
  its offset.

Feedback resistor of the self-biased inverter
  20 kohm capped the inverter's gain near 5, which left about 0 dB at 8 GHz once the next stage loaded
  it. The resistor is now 100 kohm.

Two AC-coupled stages
  Two coupled stages (20 fF, 200 kohm) took over 5 ns to settle after the strobe started, with
  overshoot, because clipping lowers the bias loop's gain and the two stages form two poles. One stage
  of 10 fF and 100 kohm settles within 1 % in 1 ns.

Skew between the two slicer clocks
  out and outb lagged each other by about 5 ps because the input pair's two outputs differ in phase.
  Cross-coupled middle inverters brought it to 1 to 2 ps without mismatch.

NAND latch hysteresis
  A NAND SR latch on the StrongARM outputs decided -10 mV as a 1 after a +10 mV decision, because its
  input load changed with its state. Buffer inverters now isolate the StrongARM from the latch.

Slow NOR latch
  A NOR SR latch gave 66 ps clock-to-q at ss_105c, since q waited for qb through series PMOS. q and qb
  are now driven together by set devices against a keeper (36 ps).

Slicer offset
  Single-device input pairs gave about 16 mV rms offset over four seeds at tt_25c (34 mV at one seed),
  more than a data eye of about +-40 mV can absorb. Each input side is now eight 1-fin fingers and each
  latch NMOS side four, each with its own 10 mV threshold draw, which stands for the area averaging of
  a multi-finger device (about 6 mV rms over 16 draws at tt_25c, scratch runs).

Slow operating points in the receiver deck
  Every run of the DRAM block deck spent about 3 s in gmin stepping at the AC-coupled receiver's
  balance point. The deck set ``.options gminsteps=0``. That cost a CI run: at ss_105c source
  stepping alone could not find the point (NaN at the strobe pad), the deck stopped, and the train
  and lane benches with it. Fix: gmin stepping is back on; the deck then runs at ss_105c (76 s).

Receiver latch starting in either state
  With the strobe at VREF the strobe receiver's output latch has two stable operating points and a
  metastable one, and runs of one deck started from different states: gmin stepping found one
  state at tt_25c, ended on the metastable point at ss_105c, and at seed 10 failed outright at
  tt_25c. That moved the third clock edge by up to 0.1 ps, the sampling instant by about 0.25 ps
  and the ss_105c offset by one bracket step. Fix: a ``.ic`` on the latch's two middle nodes holds
  it in the state a rising first strobe edge expects while the operating point is solved, and
  every run converges by gmin stepping in about 300 iterations (dram_rx and slicer_fall decks).

Channel and package
-------------------

Aggressor source and the vddq parameter
  The aggressor failed with "MIF-ERROR Bad real value" because ngspice put the value of ``.param vddq``
  in place of the node ``vddq`` inside a POLY source. The rail ports were renamed.

Incomplete inductive coupling
  With only neighbour couplings ngspice warned of an incomplete K set, about 500 lines per analysis.
  The second-neighbour coupling (0.01) completes the inductance matrix.

Open line without a DC path
  The open-ended impedance circuit gave a singular matrix. A 1 Mohm DC path was added.

One skin branch per section
  A single skin-effect branch per ladder section missed a square-root-of-frequency loss by up to 62 %.
  Three section types with different corner frequencies now take turns, within 0.14 % from 0.2 to
  24 GHz.

Impedance read at one frequency
  z0 at 8 GHz alone read 52.5 ohm because of a +-2.5 ohm ripple from the ladder ends. It is now the
  average over 1 to 16 GHz.

Lane testbench
--------------

Operating point of the whole lane
  A DC operating point of the full transmitter did not converge in 10 minutes (dynamic and true gmin
  stepping failed, ``rshunt`` did not help). Transistor decks now start from zero with ``uic`` and the
  rails ramped in over 40 ps, and the ZQ search runs operating points on the calibration block alone.

POLY sources slow the whole deck
  The aggressors first used POLY sources, which ngspice builds from XSPICE code models; their presence
  cut the transient tolerance trtol to 1 for the whole deck and cost about a third more time steps.
  The aggressors are B sources now.

Channels charging from zero
  Starting from zero, the lines charged through the skin branches (L/R up to 5 ns), and the
  package's decoupling rang at about 500 MHz, which showed as 217 mV of rail ripple in the first
  supply run. The lines and the on-die VDDQ now start at VDDQ, the POD idle level, by .ic, and VDDQ
  and the terminations stand at their level from the first time point.

Frame-average windows that cut an edge
  The first frame-average windows began at the mid-level crossing of a frame's first edge, so each
  window ended on the first edge of the next pattern. The four spacings then summed to 246.4 ps
  instead of 250 ps, and the trim left two alignments at 48 % duty and two UIs near 2 ps of
  quadrature error. Windows now start half a UI earlier, with both ends in the middle of a bit of the
  same pattern.

One-shot clock trim
  The first local-termination trims corrected the codes once from the block decks' DCDL and DCC
  tables. At ss_105c the four frame-average spacings summed to 255.2 ps (against 250 ps from the
  pad's crossings), and at the trimmed codes the pad's crossings moved by 0.4 of the table's shift
  at ss_105c and up to 3 times it at ff_0c for phases whose code crossed 32, which left up to 2.6 ps
  of quadrature error at both corners. Fix, third attempt at the duty and quad_error rows: each
  spacing's error is taken against the mean of the four, the strobe path runs in every pattern run
  as it does in the lane, and the run and correction repeat until a correction moves no code (three
  runs at most).

Frame averages biased by the strobe at ss_105c and ff_0c (rows met later)
  After the third attempt above, tt_25c trims to 49.6 to 50.1 % duty and at most 0.34 ps of
  quadrature error. At ss_105c and ff_0c the frame averages of the last run give four spacings
  within 0.21 ps of their mean, but the pad's crossings in the same run alternate by about +-3.4 ps
  (ss_105c) and +-3.1 ps (ff_0c), with opposite signs at the two corners; duty ends at 48.4 to
  51.2 % and 48.5 to 51.3 %. Without the strobe path in the pattern run (second attempt), frame
  and crossings differed by up to +-1.5 ps at ss_105c and 0.16 ps at tt_25c. Likely cause: the
  strobe driver's switching current bounces the die's ground, which shows on the DQ pad only while
  DQ is driven low, so each 1-UI difference of two frame averages picks up a term that alternates
  with the strobe's edge polarity and moves with the strobe's phase to DQ. Not fixed then: the duty
  and quad_error rows stayed pending after three attempts. Both rows are met now: in the CI run of
  467fa25 duty is 49.1 to 51.0 % and quadrature at most 1.95 ps over three corners and three
  seeds. Which of the later changes (the complementary strobe below among them) brought them in
  was not isolated.

Bit alignment in the lane compare
  The first lane run reported 120 errors in 247 bits although the slicers decided every bit right:
  the search for the offset between sent and received bits only looked at received bits that lagged,
  and the compare window ran past the last bit sent. The search now starts eight bits past the
  expected offset and covers +-8 bits, and the window ends one UI before the last bit leaves the pad.

Time step too small in the tt_25c lane run
  With the trapezoidal rule and a 2 ps step limit, the lane run at tt_25c stopped at 10.19 ns of
  21.6 ns with "Timestep too small" on the VREF source's branch, while both slicers were deciding;
  the same flow ran through at ss_105c and ff_0c. The deck with Gear integration at 2 ps ran through
  at tt_25c (0 errors in 287 bits, 101.3 mV, 0.576 UI, evaluated from that scratch run), as did a
  1 ps limit with the trapezoidal rule to 10.6 ns at 1.5 times the cost. Fix: every transient deck of
  the lane bench uses Gear integration.

Train bench past its limit in CI
  A clean-clone CI run stopped the train bench at its 60-minute limit at tt_25c and ff_0c: at
  tt_25c its block decks, three ZQ seeds and step response took 17 minutes and each trim pattern
  run about 16, on a machine whose eight cores ran 17 ngspice processes (the review runs beside
  sign-off). Fix, in two steps:

  - Each bench runs only the block decks and ZQ seeds that its rows read, the review runs take one
    core beside seven of sign-off, the train bench's third trim run sends only the six frames of
    the pad's crossings, and a pattern frame is sent once where the frame before ends in its own
    last two bits (18 frames instead of 26). At tt_25c with codes 32 and DCC 8 the shorter pattern
    run gave the same pad crossings as the two-frames-each run (duty within 0.01 %, spacings within
    0.02 ps), frame-average spacings within 0.05 ps and a rise-fall skew 0.26 ps apart, in about
    three quarters of the time. Sending each frame once after any frame ending in the same single
    bit moved one frame-average spacing by 0.31 ps, so two bits are matched. A clean-clone CI run
    then took 79 minutes, the lane bench 68 to 78 minutes a corner and the train bench 44 to 50.
  - The lane bench leaves out the third trim run and places the strobe from the last full run,
    because the last correction moves the DQ and strobe edges about their mean alike.

Figure lines split by ngspice's notes
  Block decks wrote ngspice's stdout and stderr into one log, and an unbuffered note on stderr
  landed inside a buffered figure line on stdout, which dropped two table entries of a deck run.
  The streams now go to their own files, figures are read from stdout only, and an output file of
  an earlier run is deleted before a run, so it cannot stand in for one the run failed to write.

ngspice control language
  ``let`` vectors vanish from view after the next analysis, so searches carry their state in shell
  variables (``set``). Inside ``let``, ``<`` is read as a redirection; ``lt`` and ``le`` are used.
  Four more gave wrong figures with no error while the block decks were shortened:
  ``vector(n)`` holds 0 to n-1, not zeros; a ``let`` on a name already in the const plot
  overwrites it; ``repeat $var`` inside ``foreach`` takes the variable's value when the block is
  read; an ``if`` on an unquoted word reads the word as a vector. A before-and-after comparison of
  every printed value caught them, and the decks' tables and bit sums now have tests.

Codes from the logic on the model
---------------------------------

ZQ check with FFE on
  The first train run on the model's codes read a 474.6 ohm pull-up at tt_25c, seed 1. The check
  held the trained codes, FFE_P 9 among them, and with the data inputs high the nine post legs
  pulled down against the 31 main legs. The ZQ check now holds every calibrated unit in the main
  legs with FFE off, as the product calibrates it.

FFE units added to the ZQ units in mission mode
  The logic sent zq_pu and zq_pd to the DQ driver's main legs and ffe_p to its post-cursor legs,
  while the lane deck and the FFE deck formed the main code as the ZQ code less FFE_P themselves.
  So every transistor row ran a driver code that the logic never outputs, and in mission mode the
  product's driver held N + P units. Driven from the logic's outputs as they were wired (commit
  37a4c41, train and ffe at the three corners), the mission-mode driver read 38.2 to 39.3 ohm and
  FFE_P 15 gave 5.41 dB at ss_105c. The logic now outputs main_pu and main_pd, the ZQ codes less
  the post-cursor units, registered with ffe_p (``rtl/driver_codes.sv``). The benches drive the
  driver from the logic's outputs alone, the model reads the driver's codes, and the train bench
  holds the mission-mode driver in two rows. In the CI run of 467fa25 that driver reads 47.2 to
  49.1 ohm and FFE_P 15 gives 8.1 dB at ss_105c.

A 2 ps step in the pattern runs
  At ss_105c on the same codes, a 2 ps step limit moved the 1100 duty by up to 0.18 % and a rising
  edge spacing by up to 0.39 ps against a 1 ps limit, in about two thirds of the time. The pattern
  runs keep the 1 ps limit, because the quadrature row is 2 ps wide and the model trains on what
  they measure.

Strobe edges a quarter UI from their boundary at doubled wire loads
  In the CI run of the lane at ss_105c with wire loads doubled, the parameter step stopped with
  "a rise crossing lies 20.7 ps off its UI boundary". The strobe's pad edges follow DQ by a path
  difference that grows with the wire load, and the check that catches a stray edge took them
  against the DQ boundaries plus the DCDL4 delay alone. The strobe's edges are now checked about
  their own mean phase, still counted from the same origin, so a strobe that sits off by up to
  half a UI is measured, and one whose edges are spread is still refused. The same step then
  trained at ss_105c with doubled wire loads (DCDL4 101).

Quadrature on the model's codes (open, one seed)
  At tt_25c, seed 1, the logic trained the model to within 0.17 ps of quadrature error, and the
  transistors on those codes gave 2.70 ps (1100 duty 48.95 to 50.66 %). Between the pattern run
  at mid codes and the one at the trained codes the rising edges moved by -5.2, 6.2, -2.8 and
  1.9 ps about their mean where the DCDL table predicts -4.6, 6.0, -1.8 and 0.4 ps, so the model
  misses single boundaries by up to 1.5 ps. The strobe moved from DCDL4 code 64 to 106 between the
  two runs, and the supply deck shows the strobe's switching moving the DQ crossings by 0.3 to
  2 ps depending on its phase (DR10), which is of that size. With the complementary strobe (CI
  run of ef35bed) the misses fell to at most 1.4 ps at a boundary and the quadrature error to
  0.03 to 2.81 ps over three seeds and three corners, seed 10 at tt_25c alone above 2 ps. In the
  CI run of 467fa25 every spacing is within 1.95 ps, seed 10 at tt_25c within 1.32 ps.

Strobe switching alternates the DQ crossings (fixed)
  A single-ended strobe sinks VDDQ/(48 + 50 ohm) through the byte's VSS balls in every other UI,
  and the package's bounce moved the DQ crossings by up to 2.08 ps between even and odd UIs
  (0.42 ps at the eye centre, tt_25c; 1.50 ps at the phase where training placed the strobe, whose
  rising edges at the controller's pad sit about 5 ps before the DQ crossings because the DRAM
  samples one receiver delay after them). Fix: a complementary strobe whose DQS_c comes from the
  same 4:1 windows as DQS_t, through its own delay line, predriver and legs
  (``doc/strobe.rst``). The supply deck now gives at most 0.21 ps over eight phases and 0.003 to
  0.073 ps at the eye centre, three corners. A first try that made DQS_c with inverters on the
  strobe predriver's outputs left DQS_c 8 to 12 ps behind DQS_t, slowed DQS_t by 1.5 to 1.8 ps,
  and still gave 0.21 ps at the eye centre at ff_0c. An inverter anywhere after the mux left 3.5
  to 7 ps and up to 1 ps at the worst phase. The pair must come from the same clock edge; one
  stage of difference is too much. Giving the strobe its own ball pair with split die rails gave
  0.001 ps, but only because the split rails share nothing, and it moved DQS_t's duty to 51.5 %.

Pair skew of the complementary strobe (open)
  The supply deck judged the complementary strobe with both predrivers fed by ideal complementary
  sources, so its DR10 figures held only the drivers' own mismatch (0.45 to 0.87 ps of mean pair
  skew). A deck of strobe_tx alone at tt_25c (seeds 2 to 16, schematic) gave 1.07, 1.43 and
  1.77 ps sigma at DCDL4 codes 0, 64 and 127, most of it from the two DCDL4 copies, and six seeds
  at ss_105c gave 1.4 times their tt_25c skews. Moving DQS_c's edges in the supply deck changed the
  alternation by 0.37 ps per ps 8 ps after an even DQ crossing and by 0.024 ps per ps at the placed
  phase. The budget therefore holds at the placed phase to 3 sigma (about 0.14 ps) and is missed
  at the worst phase by a 1-sigma seed (0.53 ps). Cause: two delay lines of 124 to 197 ps with
  independent mismatch between the common clock edge and the pads. Not fixed. The options are one
  DCDL4 ahead of a matched splitter, and a DR10 check that uses the check run's measured pair skew.

CI over its time
  The clean-clone CI run of f7e3259 took 82 minutes against 45. ngspice's statistics (``rusage
  all``) on a pattern run at tt_25c (8.1 ns, about 1150 BSIM-CMG devices) gave 9520 time points
  at the 1 ps step limit, 3.5 Newton iterations a point and 92 % of the time in device
  evaluation, about 11 to 14 µs a device; the lane's PRBS run (21.6 ns, about 1260 devices and the
  coupled channel) gave 20254 accepted and 2582 rejected points, 4.1 iterations a point, about
  3.5 CPU s a UI against the 1 s a bit the plan assumed. The four bench clocks were pulse
  sources, whose corners are breakpoints that cut the step four times a UI; as a tanh of a
  cosine they took 15 % fewer iterations on a lane run and 12 % on a pattern run. Looser
  tolerances (reltol 2e-3, abstol 1e-10, vntol 1e-5) saved 4 to 8 % of the iterations and were
  not taken. Fix: smooth clock sources; pattern runs of 10 frames and a 1.75-frame tail instead
  of 11 and 2.5 (the patterns that end in 00 follow the zero frames at once); the clock-up run on
  the serializer alone to 0.85 ns; 280 PRBS bits; the quiet-aggressor run over the first 20 words;
  the parameter step's pattern run at a 1.5 ps step (below); the pattern runs of every seed at the
  head of a bench's job list; DR4 at ss_105c only and the DR10 sweep out of CI; the train bench
  niced under the lane bench, whose PRBS runs are the longest single transients.

CI over its time, second step
  The clean-clone CI run of ef35bed took 59.5 minutes and 380 CPU minutes. The clean-clone run of
  4374b4d took 27.3 minutes and 194 CPU minutes, on a machine where the block decks of one seed
  at tt_25c took 2.6 CPU min against 4.3 in the make params run of f7e3259 on the earlier
  machine, so most of the drop is the machine. The changes of this step, counted by ngspice's Newton iterations where a CPU time
  would depend on the load: the quiet-aggressor lane run left CI for ``make dr4-lane`` (one
  20-word PRBS run, 8.5 CPU min); pattern runs launch their frames a frame earlier (7 % fewer
  iterations, duties and spacings unchanged within 0.002 % and 0.001 ps); the dram_rx,
  slicer_fall, dcdl and monitor decks lost 2 to 16 % of their iterations with every printed
  figure unchanged; DR4's two supply runs go side by side; every bench run of sign-off starts at
  once, so no lane run waits behind shorter ones. Tried and not taken: the aggressors' controls as
  B sources without breakpoints (6 % fewer iterations in a lane run, but the eye at ss_105c moved
  by 1 to 1.5 mV), and the check run at 1.5 ps (below).

A 1.5 ps step in the pattern runs
  On the check run of ss_105c, seed 1, a 1.5 ps step limit moved the 1100 duty by at most 0.13 %,
  a rising-edge spacing by at most 0.17 ps and a boundary's rising edge by at most 0.17 ps against
  1 ps, in 0.67 of the time points; 2 ps moved them by 0.28 %, 0.32 ps and 0.35 ps. The parameter
  step's pattern run, which sets the model's edge offsets, runs at 1.5 ps, well inside the
  model's own error at a boundary (up to 2.9 ps). The check run, which the duty and quadrature
  rows judge, ran at 1 ps until CI had to come under 45 minutes. Against a 0.5 ps reference on the
  check run of tt_25c, seed 1, at its trained codes, 1.5 ps moved the four 1100 duties by at most
  0.09 % and the spacings by at most 0.15 ps, and 1 ps by 0.04 % and 0.07 ps, while 1.5 ps took
  19442 Newton iterations against 28420 (0.68). With the check run at 1.5 ps, the clean-clone CI
  run of 5d2816c put seed 1's 1100 duty at ss_105c at 50.31 to 51.54 %, 0.04 % over the row, where
  the 1 ps check of the CI run of ef35bed had kept it within 50.3 to 51.5 %. The judged check run
  therefore stays at 1 ps, and the 10 CPU min that 1.5 ps saved in CI are not taken.

A review run starved by its priority
  With the review runs niced to 10 beside sign-off, the DR1 deck at tt_25c got so little of the
  cores that signoff stopped it after its default 30 minutes, and the review failed. The review
  runs now run at normal priority, and the DR1 bench has 60 minutes.

Model eye above the transistors'
  The model gave 124.7 mV at tt_25c where the transistor lane gave 98.9 mV. A sample-by-sample
  comparison of a kept lane waveform with the model found three causes. The channel's return is
  the die's VSS along its whole length, so the bounce reaches every DRAM pad at once, at about
  0.44 of the die's VSS, on ones and zeros alike, where the model had applied it to zeros only and
  one channel delay late. Five of the bench's aggressors ended in ideal lossless lines, whose
  termination current arrives as a sharp step and bounced the die's VSS by 15 mV for 25 ps at each
  turn-on, against 5 mV for a driver on the lossy ladder, and this cost 18 mV of eye because the
  slicers sample 11 ps after the near end's UI boundaries. The model's aggressors also ran at other
  PRBS phases than the bench's. Fix: the model applies the bounce at once to every lane and uses
  the bench's aggressor phases and edge grid, and the five far aggressors run on the DQ ladder's
  own line (``channel/far_load.sp``), as a real byte's lines do. At ss_105c the lane bench then
  gave 106.6 mV against the model's 116.0 mV (8.7 %).

Model agreement that measured placement
  The model's eye was taken at its own placed instant (3.3 ps before its centre at tt_25c) and the
  transistors' at theirs (1.0 to 5.9 ps after), so the agreement figure compared two instants on
  sloping eyes, and moving the model's instant over that span changed its eye by 8.5 %. Fix: both
  eyes are taken at their own centres (half a UI from the mean VREF crossing) on the same PRBS7 bits
  by the same functions, the model writing its DRAM pad for the lane bench, and both eye-height
  profiles over +-10 ps are printed. The lane bench of the merged VREF-tap deck gave 6.95 % at
  tt_25c and 8.97 % at ss_105c (14.42 % at wire=2), against 5.1 and 16.1 % before.

Long run on the wrong FFE setting
  make long-run ranked FFE_P for 40 enabled units while ZQ trains 50 and 48 at ss_105c, so it ran a
  tap of -0.20 of swing where -0.25 opens about 12 mV more eye. It had kept the logic bench's
  assumption from before ZQ. Fix: the long run trains as the train bench does and ranks FFE_P for
  the trained units (FFE_P 12).

A supply-deck window without samples
  The supply deck's eye search read the first time of its window before checking that the window
  held any samples, so an empty window raised an IndexError instead of a measurement error. Fix: a
  window with fewer than two samples fails as a measurement error, and a unit test holds it.

Noise decks without an operating point
  In the first clean-clone CI run with the noise decks, seed 14's strobe stage deck at tt_25c and
  its supply-sensitivity deck at ff_0c found no operating point, with the short search or with
  ngspice's own (a singular matrix at floating inner nodes, timestep too small at the strobe mux's
  even node), and the train bench failed at both corners. The noise decks had been run at seed 1 at
  every corner but at seeds 10 and 14 only at ss_105c. Fix: a deck that fails both searches runs
  once more with 1 Gohm from every node to ground, which converged on both decks and moves the
  stage spectra of a converging deck by under 0.05 % and its supply sensitivity by 0.06 %.

A whole-lane stage noise deck
  Both paths in one circuit, forcing one stage at a time, ran over 10 minutes and lost its
  operating point, because about 2000 devices re-solve their operating point for every .noise.
  Fix: one small deck for each cell group, in which stages that share no node are biased together
  and one weighted .noise serves each set.

A bias loop outside the rails
  A stage's bias loop settled with a gate at -957 V, held up by gate leakage, because nothing
  bounded it. Fix: the loop drives the stage through a tanh clamp to the rails.

Training logic
--------------

ZQ trials out of the monitor's range
  The first ZQ search failed its step on any conversion at code 0 or 511, as the other steps do.
  At a strong corner the pull-up replica node is below 0.4·VDDQ, the bottom of the R-2R, with
  fewer than about 27 units, so the trial at 16 that follows a rejected 32 converted to 0 and ZQ
  failed on a good lane. Fix: trial conversions may clip, since the clipped code still orders the
  node against the divider's conversion, and only the divider's conversion must be in range.

A restart during a conversion
  train_start arriving while a conversion ran left the converter's state to finish into the new
  ZQ step, whose divider conversion then read 0 instead of about 85 LSB, and ZQ ended at 63 and 22.
  Fix: train_start stops the converter for one cycle.

DCC swinging across zero
  With a proportional DCC step and 1.4 ps a code (ss_105c), DCC moved back and forth between two
  codes and the step failed after six passes. Fix: the search keeps the last code whose sum was
  positive and the last whose sum was negative, every step stays between them, and when they are
  neighbours the one nearer zero is taken.

PRBS errors in mission mode
  The first closed-loop runs on the model counted about 4090 errors in 8192 mission bits with an
  error-free eye. The checker aligned at the first mission cycle, on words still carrying the
  sweep's own PRBS, and then compared the harness's PRBS of another phase. Fix: the checker aligns
  63 cycles after train_done, when the sweep's bits have left the path.

DCC at the end of its range
  With a mean rise-fall skew of +6 ps on the synthetic parameters, DCC reached code 15 with 2 LSB of
  sum left (1100 duty 49.2 and 51.2 %) and the step failed with cause 3 (third design review, TR1).
  Fix: at code 0 or 15 DCC is done with at most 3 LSB of sum, and sets bit 6 of STATUS.

ZQ beyond the array
  A shorted ZQ resistor made every trial pass, so ZQ ended at 63 with a 30.5 ohm driver and
  training finished (TR2). Fix: a search that keeps every trial or none fails step 1 with cause 9.

Strobe placed on a one-code passing island
  With the comparator at -42 mV, DCDL0..3 stepping 0.36 ps back at code 33 and the strobe a quarter
  UI late, the sweep measured a UI of 9.5 codes, placed DCDL4 at 59 and raised train_done with the
  strobe 15.25 ps before the model's eye centre and no flag. Eight words a code did not bring every
  PRBS7 pattern to every serializer boundary, so a code at the eye's edge passed, and nothing checked
  a run's length or the measured UI. Fix: 16 words a code, passing runs under 4 codes count as
  failing, a measured UI more than 25 % from UI_CODES fails with cause 11, and the codes max(2,
  run/4) either side of the placed code are measured again before train_done.

Nominal strobe 3.3 ps early
  The nominal sweep shows one failing run with both eyes cut by the range ends, so the placement
  took half of UI_CODES from that run's centre. UI_CODES was 100 while this DCDL4 gives 109.3 codes
  a UI at tt_25c, which cost about 2.6 ps, and truncating the half code another 0.3 ps. Fix: UI_CODES
  104, from the DCDL4 deck at three corners and seeds 1, 10 and 14 (99.4 to 109.3 codes a UI), and
  the half code rounded. The nominal strobe now sits 0.94 ps before the centre.

QEC circling one code
  With one DCDL0..3 code 0.36 ps below the code before it (code 28) and the comparator at +42 mV,
  QEC failed after six passes (cause 5, 28.7 µs), the codes circling about 32, 18, 49, 28. Spacing k
  depends on DCDLs k and k+1, so four proportional loops that each settle alone can push a
  neighbour back across its zero. Fix: one step factor for all four DCDLs, halved in any pass where
  a spacing error changes sign, with each DCDL's rounding remainder carried into the next pass so
  that no DCDL stops moving while a spacing is out. In a wider run of the QEC step (codes 10 to 55,
  offsets 0, +-20 and +-42 mV, 230 trainings on the model) the old loops failed 5 times and the new
  ones never.

A forced floor step
  A first version of the shared step forced one code on the DCDL with the largest move whenever
  every scaled step rounded to zero. With the backwards code at 19 it circled between codes 19 and
  20, because the shorter delay sat one code below. Fix: the rounding remainders are carried
  instead.

An arithmetic shift that turned logical
  QEC sent its codes to 0 and 63 because a signed value shifted with ``>>>`` was added to an
  unsigned rounding bit, which made the whole expression unsigned and the shift logical. Fix: both
  operands are signed.

Training past 40 µs without a flag
  The step time-outs add up to 47 µs, so a slow monitor could finish a training at 41 µs against
  the 40 µs row with no flag. Fix: the sequencer counts the whole training and fails it with cause
  10 at 40 µs in whichever step runs. A case with SETTLE at 500 cycles and the step time-outs
  raised ends by it at 40.004 µs.

Channel, package and rails
--------------------------

Coupling constants that cancelled by chance
  The old ladder's inductive and capacitive coupling (0.06 and 0.07) had no stated source. Taken
  from a stated stripline cross-section (Cohn's even and odd impedances, 0.0664 to each neighbour,
  equal for L and C), bare far-end crosstalk at 8 GHz rose from -52.3 to -36.9 dB. The fitted skin
  branch carries series inductance with no mutual, so the effective inductive coupling sits below
  the capacitive one, and the old pair had cancelled that. Fix: none in the channel. The geometry's
  values stand and the figure is stated.

Ball and via coupling with the return in the next row
  With each DQ ball's VSS ball one pitch away in the next row, neighbouring DQ balls shared a
  0.8 mm gap with no return between them (inductive coupling 0.207). The lane at ss_105c fell from
  105.2 to 95.4 mV and 0.680 UI, and the model agreement rose to 18.2 %. A lane-like crosstalk step
  (aggressor driver on the package, pads on the die's VSS) matched the model's step within 1 mV of
  23 mV, so the model was right about the added crosstalk and the channel carried too much. Fix: a
  G S G S G S G row with a VSS ball between every two DQ balls (coupling L 0.0605, C 0.0336). The lane
  gave 102.5 mV, 0.712 UI and 12.6 % (run of bb49063).

One ball cell too coarse
  A single pi cell of 301 pH and 121 fF put the line's input at 58.8-0.7j ohm at 16 GHz. Fix: two
  cells.

Stripline impedance inverted
  The first stripline formula used K(k)/K(k') the wrong way round, so impedance rose with strip
  width. Fix: corrected, with a test at the known 30 pi / sqrt(er) point and one that a narrower
  strip has the higher impedance.

Core ringing against the board with its own VSS
  With the core's VSS on its own four balls, apart from the die's VSS, the whole core moved
  +-25 mV at every DQ edge (core VSS 51 mV peak to peak, 67 mV against the die's VSS). The lane at
  ss_105c gave 96.2 mV and 16.5 %, and DR4's closure reached 5.28 mV against the plan's 5 mV. The
  predrivers' charge into the legs' gates leaves the core and came back only through the core's
  balls. Fix: one VSS grid on the die, reached by the core's 4 and the byte's 6 VSS balls. DR4's
  closure fell to 3.18 mV and the lane's die VSS swing to 19.5 mV.

Time step too small at the core ammeters
  The lane stopped at 0.31 ns once the core VSS was tied to the die's VSS by a zero-volt source
  while a B source copied the block ammeters' currents onto the package for the other seven DQ.
  Fix: linear F sources. DR4's ideal run then stopped at 0.23 ns with those copies across ideal
  core rails, where they only drive the sources. Fix: the copies stand on the package only.

Stage-noise operating points at crossed corners
  At ss and 0 C the strobe and serializer stage decks found no operating point by any of the three
  searches, every node going to NaN. The singular nodes that ngspice named are internal nodes of
  DCDL4's MOS-capacitor loads, and no node floats in any code. Newton's path from a zero start fails
  where a node held at mid-rail drives other gates near their trip. A lower loop gain, a force that
  starts at mid-rail and damped Newton steps found every operating point at seed 1 at the three
  corners and eight crossings, but lost the serializer set at ff_0c seed 14, which the first bias
  finds. Fix: a deck that fails the first bias's three searches runs once more with the second bias.

Die bounce reaching the DRAM pad through the channel's shunts (open)
  Every shunt of the ladders, and the DRAM's ball, return on the die's VSS, so a 20 mV step on the
  die's VSS moves the DRAM pad 4.5 ps after the step, not after the 168 ps line. Two references
  (the controller's ball and via on the die's VSS, the board line and the DRAM's ball on the
  board's ground) and the ball map's 11 VSS balls in the package fixed that (634fbe5): the step
  arrived after 165.5 ps, and the lane at ss_105c gave 104.6 mV and 8.8 %. But the lines' return
  currents then crossed the package, the die's VSS swung 52.8 to 85.4 mV, and the link budget's
  supply term for seed 14 at ss_105c rose from about 19 to 77.8 mV, leaving its error rate over
  1e-12 at every noise (CI run of 2885aae). The change was reverted; the model's rail step under
  the new return must be made to agree with the transistors first.

A retry note that read as an error
  At ss_105c with VDD 0.735 V and VDDQ 0.665 V the params bench converged on the second search,
  but signoff failed it, because the failure pattern took the blank lines before ngspice's Error
  line and the retry note put "Error" at the start of a log line. Fix: the pattern stops at the
  line's start and the reason is printed on one line.

Wire on every net, first count (branch i15-wires, not merged)
  Under a wire load for each pin a net reaches, counted again at each level it crossed, the
  serializer lost 12 and 24 of 104 bits in DR1 at tt_25c and ss_105c, and after a retiming redesign
  and a resized DRAM receiver the lane at ss_105c gave 78.9 mV and 29.6 % agreement. The branch was
  not merged, and its work did not survive.

Gate pins inside leaf cells
  The estimate was first rebuilt with a pin for every poly line of gates, inside the leaf cells as
  well. The 1-fin devices of the divider, the 8:4 and the retimers then drove up to five pins
  (0.75 fF) on each inner node. The 8:4 changed at 2.74 UI instead of 2.22 UI at ss_105c, DR1's
  worst window at ss_105c fell to 0.3 ps (-12.8 ps with faster retimer clock buffers, whose setup
  time grew), and the strobe's pad delay rose by 34 ps. Cause: a leaf cell is one layout, whose
  inner nets are short local routes and whose inputs are each one pin to the route outside. Fix:
  each input of a leaf cell is one load pin and each inner net one local route (0.15 fF), while the
  nets between cells take a pin for each cell input, leg unit and placed device they reach. DR1's
  worst margin is then 28.0, 20.4 and 23.1 ps at tt_25c, ss_105c and ff_0c.

Divider start one CK90 period late
  With the wire on the clock nets, the lane at ss_105c stopped with the bench data no longer a
  quarter period behind CK2G. Reset was released at 400 ps, and the divider's CK90 edge arrived at
  426 ps on the trained codes and 431 ps on the mid codes of the clock-up run, so the two runs
  started the divider a CK90 period apart. Fix: reset is released at 300 ps, 111 to 135 ps from the
  divider's edges at ss_105c over DCDL1's codes.

DRAM receiver aperture outside its bracket
  Under the gate-pin count at ss_105c and wire=2, the receiver deck's 10 % point lay more than 5 ps
  ahead of the sampling instant, and the deck stopped. The 10 % and 90 % points are now bracketed
  within 10 ps of the instant, with eight halvings (0.04 ps).

Receiver deck without an operating point at ss and 0 C
  With the capture flip-flops on the DRAM slicers, the DR7 deck at ss_105c and 0 C found no
  operating point by any search (the strobe source at mid-rail leaves the receiver's output latch
  metastable, its clocks half open the flip-flops' pass gates, and those fight the slicers'
  latches). Without the flip-flops the same deck converged. Fix: the receiver's latch is held as a
  rising strobe edge expects while the operating points are solved, as in the receiver block decks,
  with the plain Newton pass skipped. The DR7 figures at the three locked corners did not move.

Receiver stage noise at ss and 0 C (open)
  At the ss_105c crossing at 0 C the DRAM receiver's stage-noise deck finds no operating point
  under either bias, and neither the 1 Gohm shunt nor initial states for the capture flip-flops'
  latches helped (crossed run at 30a60a0). The deck holds the receiver's clocks at their trip, so
  the capture flip-flops' pass gates stand half open between the slicers' latches and their own.
  The same crossing's block decks had converged at 51c1b32, while the stage decks still carried
  the top-level wire. The DR7 deck of the same receiver works at that crossing.

Stage-noise decks with the nets' wire
  With the top-level wire on its forcing nodes, seed 14's 4:1 stage deck at ff_0c found no
  operating point under either bias, and seed 14's strobe stage deck at tt_25c failed even with the
  1 Gohm shunt that had carried it before. Fix: the stage decks take no top-level wire, since their
  top nets are forcing nodes and not routes; each stage's noise is then integrated over a slightly
  wider band. The strobe deck at tt_25c again converges with the shunt.

Monitor deck at ff and doubled wire
  The monitor deck at ff_0c with wire=2 stopped on a time step too small at 0.91 ns, with the
  top-level wire on its pad, clock and output together (any one of them alone ran through). A
  25 ps step limit did not help. Fix: a block deck that stops on a time step too small runs once
  more with the 1 Gohm shunt, with which the same deck ran through when run by hand. The lane at
  ff_0c with wire=2 was not rerun with it.
