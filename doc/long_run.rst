Link budget and long run on the model
=====================================

The link budget (``model/link_budget.py``) estimates the bit error rate of every DQ of the byte at
the DRAM slicers from the model's parameter file and the trained state that the harness prints. It
takes its random noise and jitter from the terms that the block decks measure, and prints how far
each can grow before the worst DQ reaches 1e-12. A long run of the Verilator model at ss_105c
counts errors where they can be counted and checks the estimate against them.

Link budget
-----------

We use the statistical-eye method on the same equations as the model (see Training logic and
real-number model, sections Transmitter, Byte and channel, and Strobe and slicers):

- The DQ and crosstalk step responses, averaged over the slicer aperture, give one pulse a UI
  slot at the sampling instant. The rail step gives the die's VSS one channel delay earlier.
- A slot's Thevenin level depends on its bit and on the bit before (FFE_P units drive the
  inverted previous bit, out of zq_pu in the pull-up and zq_pd in the pull-down). The sum over
  slots is therefore built with a two-state trellis, one bit of memory, rather than as a product
  of independent cursors, which keeps the level pairs exact when pull-up and pull-down differ.
- Each neighbour adds its own trellis through the crosstalk pulse. Every DQ driver adds its
  pull-down share through the rail pulse, and the strobe adds its fixed bounce. The bounce
  reaches a lane only while that lane is low, so the sum is formed for each level of the slot that
  the DRAM pad shows one channel delay back.
- Each sum is held on a voltage grid of a twentieth of the noise sigma, with the mean of the
  values in every bin kept beside its probability, and the chance of a wrong decision is the sum
  over bins of the Gaussian tail beyond the slicer threshold (VREF plus that slicer's offset).
  The sums do not depend on the noise, so they are built once and any noise is applied to them.
- Each of the four sampling instants is placed at its own offset from the eye centre and
  decided by its own slicer (below).
- Each UI is given a dual-Dirac jitter of its model_quad_error_ps plus its duty error over the
  4-UI period (|model_duty_pct - 50 %| of 250 ps). An instant takes the dual Dirac of the UI it
  decides, convolved with the Gaussian random jitter over ±14 sigma.
- Each DQ sees its own neighbours, so positions 0 and 7 have one aggressor and 1 to 6 have two.
  The budget reports the worst of the eight, and the BER of a DQ is the mean over its four
  instants.

A rate below 1e-40 is printed as -40 with ber_floored = 1, and ber_log10_unfloored keeps the
value.

Random noise and jitter
-----------------------

The block decks write the measured terms into the parameter file as independent rms values. The
budget sums every ``noise_<term>_mv`` line in quadrature, and every ``jitter_<term>_ps`` line, and
assumes the larger of each sum and the specification's least value (1 mV and 0.5 ps). Both are
printed. The terms below must be there, and a parameter file without one, a line whose name
fits neither pattern, or a value that is negative or not finite fails the budget, so the
``train`` bench fails rather than falling back to the least values.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - noise_slicer_mv
     - input-referred noise of a DRAM slicer
   * - noise_termination_mv, noise_vref_mv
     - termination and VREF noise at the slicer input
   * - jitter_dcdl_ps, jitter_serializer_ps, jitter_predriver_ps, jitter_strobe_ps
     - path jitter of the sampling instant against the data edge
   * - jitter_supply_ps
     - supply-induced jitter from the stated random supply noise
   * - supply_noise_rms_mv, supply_sensitivity_ps_per_mv_<path>
     - printed with the terms, not summed

The long run and the unit tests may state the noise and jitter instead (``--noise-mv`` and
``--rj-ps``), and ``--terms FILE`` adds the term lines of a second file to a parameter file
that has none. ``tests/cases/budget_terms.txt`` holds such test terms, which nothing measured:
1.29 mV and 0.66 ps rms in sum.

Margins
-------

The noise margin is the noise at which the worst DQ reaches 1e-12 with the assumed jitter, and
the jitter margin is the jitter at which it does with the assumed noise. Each search starts at
the assumed value and widens by 1.5 times until the rate crosses 1e-12, then closes with Brent's
method, each part limited to 40 steps. A search that finds no crossing (the noise between a
quarter of the assumed value and VDDQ/4, the jitter between an eighth and UI/4) or does not
converge fails the budget.

The noise search reuses the sums at the assumed noise, whose bins are then finer than a twentieth
of the searched noise. The jitter search reuses the BER against phase at the assumed noise, which
is computed on 1 ps steps out to 0.75 UI either side of the instants, so the jitter margin
carries about 1 % of error from that grid. The unit tests hold the noise margin to the Gaussian
tail's own crossing within 1 % and the jitter margin within 5 %.

Four sampling instants
----------------------

The model places the instant of slot s at the rising pad edge of boundary s modulo 4, plus
strobe_delay_ps and DCDL4's delay, plus strobe_delta_ps for the odd boundaries, which clock the
fall slicer. Each boundary's instants therefore sit at their own place in their own eye. Over the
mission's eye bits the model takes the VREF crossings either side of each instant of boundary k,
and prints minus the mean of the two sides as ``model_sampling_offset_ps`` (four lines, boundary
order) with the UI those instants decide as ``model_sampled_ui``. At ss_105c the mean of the four
was model_strobe_offset_ps within 0.01 ps.

The budget places instant k at the eye centre plus offset k, decides it with the rise slicer for
even k and the fall slicer for odd k, and prints the four offsets, the UI each decides, the rate
of each (``instant_ber_log10``) and the worst one (``worst_instant``).

The model's strobe edges follow the DQ's own trimmed boundaries, and strobe_delta_ps is the only
term of the strobe path's own timing. At ss_105c the transistor lane's strobe UIs were 128.3 and
121.7 ps with its four instants +8.4, +7.3, +5.6 and +2.8 ps from their eye centres (third design
review, DR25), while the model puts them at -2.07, -0.47, -1.58 and -1.55 ps (long run below). The budget takes
the model's four, so it does not see that spread.

Long run
--------

``make long-run`` trains the logic on ``model/params/ss_105c.txt`` as the ``train`` bench does:
FFE_P for 40 units first, then again for the smaller of the ZQ codes found and a second training
where that changes FFE_P. At ss_105c ZQ enables 50 and 48 units and FFE_P is 12. Three runs of
126000 mission cycles (1007776 counted PRBS7 bits a DQ, seed 1) then go two at a time:

- 18 mV and 2 ps rms, and 16 mV and 2 ps rms, where errors can be counted. The target fails when
  the victim's count and the estimate differ by more than a factor of 3, or when fewer than 10^6
  bits were counted.
- The measured noise and jitter, whose count is printed beside the estimate.

A parameter file without measured terms needs ``LONG_RUN_TERMS`` (a file of term lines). The
target prints every run's CPU time and their sum. The whole target costs about 26 CPU minutes,
so it is not part of CI.

The figures below are from ``make long-run`` at 41a4f81 on ``model/params/ss_105c.txt`` as
regenerated at that commit (model, seed 1), whose noise and jitter terms the block decks measured.
The harness runs took 9.0, 9.4 and 7.5 CPU minutes, 25.9 in all, and the target about 20 minutes
on two cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Noise (mV rms)
     - Jitter (ps rms)
     - Bits
     - Victim errors (checker)
     - Estimated
     - Ratio
   * - raised level 1
     - 18
     - 2
     - 1007784
     - 143 (143)
     - 125.3
     - 1.14
   * - raised level 2
     - 16
     - 2
     - 1007784
     - 31 (31)
     - 22.2
     - 1.40
   * - measured
     - 1.94
     - 2.05
     - 1007784
     - 0 (0)
     - 7.6e-25
     -

Both raised levels are within the factor of 3. A million bits at the measured noise and jitter
shows only that those bits were received, since the estimate there is 1e-30. All three runs
trained to the same codes (zq_pu 50, zq_pd 48, DCDL0 to DCDL3 32, 17, 50, 28, DCDL4 24, DCC 6,
FFE_P 12, 20.2 µs).

The model's seven aggressors send PRBS7 without FFE on the ideal UI grid, so their counts (about
1950 and 970 at the raised levels) are not the budget's figure for a DQ with FFE.

Budget at ss_105c
-----------------

The budget below is the measured level of the long run above, on the same trained state (model).
Every term is from the block decks of that parameter file, not from the transistor lane.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - noise_slicer_mv, noise_termination_mv, noise_vref_mv
     - 1.933, 0.105, 0.047
   * - jitter_dcdl_ps, jitter_serializer_ps, jitter_predriver_ps, jitter_strobe_ps, jitter_supply_ps
     - 0.438, 0.558, 0.279, 1.589, 1.046
   * - supply_noise_rms_mv, supply_sensitivity_ps_per_mv_dq, supply_sensitivity_ps_per_mv_strobe
     - 2 (stated), 0.250, 0.459
   * - noise_measured_mv, noise_rms_mv
     - 1.94, 1.94
   * - rj_measured_ps, rj_rms_ps
     - 2.05, 2.05
   * - ber_log10
     - -30.1, worst DQ position 1
   * - margin_noise_rms_mv
     - 8.49
   * - margin_rj_rms_ps
     - 3.85
   * - sampling_offset_ps, boundaries 0 to 3
     - -2.07, -0.47, -1.58, -1.55
   * - sampled_ui
     - 3, 0, 1, 2
   * - instant_ber_log10, boundaries 0 to 3, and worst_instant
     - -31.8, -32.1, -31.2, -29.5, boundary 3
   * - dj_pp_ps, UIs 0 to 3
     - 0.58, 2.23, 0.86, 0.63
   * - main_cursor_mv
     - 137.0
   * - isi_worst_mv, isi_rms_mv
     - 34.4, 4.0
   * - crosstalk_worst_mv, supply_worst_mv
     - 5.3, 13.2
   * - slicer_offset_mv_rise, slicer_offset_mv_fall, slicer_aperture_ps
     - -1.17, 3.05, 6.37
   * - eye_centre_ps
     - 205.6

Both sums lie above the specification's least values, so the budget assumes the measured ones.
With FFE_P 12 for the trained 50 and 48 units, the worst DQ holds 1e-12 up to 8.5 mV of noise
with 2.05 ps of jitter, or up to 3.85 ps of jitter with 1.94 mV of noise. The strobe path
(mostly the DRAM's strobe receiver) and the supply-induced term are the largest jitter terms,
and the slicer's own noise is nearly all of the noise. One budget with its margins takes about
20 CPU seconds.

Bathtub
-------

.. image:: bathtub_ss.png

The plot is made by ``make bathtub`` (``tools/bathtub.py``, model, run of 41a4f81 on
``model/params/ss_105c.txt`` with its measured terms, about 1 CPU minute). It moves all four
instants together from their trained places and plots the worst DQ's rate at the assumed noise
and at the noise margin, both with the assumed jitter. At the measured noise and jitter the rate
stays under 1e-12 from -10.7 to +14.2 ps, 0.40 UI. The margin curve touches 1e-12 at the trained
instants and is lowest about 2 ps later.

Limits of the comparison
------------------------

- The budget assumes random bits, while the model sends PRBS7. At noise well above the ISI spread,
  as in the counted runs, the two agree, but a budget at 1 mV says nothing that a run could count.
- Every DQ in the budget carries the victim's FFE, while the model's aggressors carry none. Their
  crosstalk (5 mV worst case) and bounce differ a little between the two.
- The budget puts every lane's edges on one UI grid and treats duty and quadrature error as jitter
  of unknown sign, which is pessimistic where an instant's own offset already holds part of it.
- Supply noise is that of the rail step in the parameter file, the die's VSS for the eight DQ and
  the strobe. The other rails of the lane are not in the model, and random supply noise enters
  only through jitter_supply_ps.
