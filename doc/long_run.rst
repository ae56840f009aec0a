Link budget and long run on the model
=====================================

The link budget (``model/link_budget.py``) estimates the bit error rate of every DQ of the byte at
the DRAM slicers from the model's parameter file and the trained state that the harness prints. A
long run of the Verilator model at ss_105c, with noise and jitter raised until errors can be
counted, checks the estimate against counted errors.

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
- The sampling instant is the eye centre (half a UI from the circular mean of the PRBS7
  waveform's crossings of VREF, as the model finds it) plus model_strobe_offset_ps, less or plus
  half of strobe_delta_ps for the rise and fall slicers.
- Boundary k is given a dual-Dirac jitter of model_quad_error_ps k plus its duty error over the
  4-UI period (|model_duty_pct k - 50 %| of 250 ps). It is convolved with the Gaussian random
  jitter over ±14 sigma, and the rise slicer takes boundaries 0 and 2, the fall slicer 1 and 3.
- Each DQ sees its own neighbours, so positions 0 and 7 have one aggressor and 1 to 6 have two.
  The budget reports the worst of the eight.

The budget's least random jitter is 0.5 ps rms and its least noise 1 mV rms, and these are its
defaults. A rate below 1e-40 is printed as -40 with ber_floored = 1. ``--best-ffe UNITS`` ranks
the FFE settings on an inner DQ sampled at its eye centre without jitter.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ber_log10, ber_floored, worst_dq
     - log10 of the worst DQ's BER, whether it was floored, and its position
   * - dq_ber_log10
     - one line a DQ, positions 0 to 7 (the victim is position 1)
   * - rj_rms_ps, noise_rms_mv
     - the random jitter and noise assumed
   * - main_cursor_mv
     - the decided bit's step at the instant, with FFE
   * - isi_worst_mv, isi_rms_mv
     - sum of the other cursors' magnitudes, and their rms for random bits
   * - crosstalk_worst_mv, supply_worst_mv
     - the same sums for the worst DQ's neighbours and for the rail bounce of all eight drivers
   * - dj_pp_ps
     - dual-Dirac width of boundaries 0 to 3
   * - eye_centre_ps, sampling_offset_ps, strobe_delta_ps
     - the centre from the DQ edge, the trained offset from it, and the fall slicer's shift
   * - slicer_offset_mv_rise, slicer_offset_mv_fall, slicer_aperture_ps
     - the DRAM slicers, from the parameter file

Noise and jitter in the model
-----------------------------

The DRAM slicers (``model/dram_slicers.sv``) take three plusargs. They act only while train_done
is asserted, so training finds the same codes with or without them, and with the defaults the model
is unchanged.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Meaning
   * - +noise_mv=X
     - 0
     - Gaussian noise at each slicer input, rms (below VDDQ/4)
   * - +rj_ps=X
     - 0
     - Gaussian jitter of each sampling instant, rms (at most UI/16, so that eight sigmas stay
       within the half UI that the channel holds beyond an instant)
   * - +noise_seed=N
     - 1
     - seed of the xorshift64* generator behind both

With either set, every lane is decided at the victim's jittered instant with its own noise draw
and compared with the bit its DRAM pad shows at the nominal instant. The report then adds
model_noise_mv, model_rj_ps, model_noise_seed, model_error_bits and model_errors (eight lines, in
position order). The victim's count matches the logic's mission_prbs_errors, except for errors in
the 63 cycles before the checker aligns, which only the model counts. The eye figures stay
noise-free.

Long run
--------

``make long-run`` picks FFE_P with ``--best-ffe 40`` (40 enabled units, as the logic bench
assumes before ZQ), trains the logic on
``model/params/ss_105c.txt``, runs 126000 cycles of mission mode (1008032 PRBS7 bits a DQ) at
18 mV and 2 ps rms, seed 1, and passes the log to the budget with ``--counted``. The target fails
when the victim's count and the estimate differ by more than a factor of 3, or when fewer than
10^6 bits were counted. Each run takes about 19 CPU minutes.

The parameter file was generated by ``signoff sim signoff/lane.toml params --corner ss_105c``
(bench/model_params.py, mismatch seed 1, 20.2 CPU minutes on three workers) from the block decks
before the block decks were shortened. The shortened decks give the same values at tt_25c
within 0.2 LSB of a DCDL code, 0.5 mV of a slicer offset and 0.25 ps of the strobe timing, so the
comparison stands, but the file is not what the present decks would write at ss_105c.

All three runs trained to the same state (model figures, ss_105c):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - zq_pu, zq_pd
     - 50, 48 (48.15 and 49.07 ohm)
   * - dcdl0 to dcdl3, dcdl4, dcc, ffe_p
     - 35, 19, 50, 23, 23, 7, 10
   * - training_us
     - 20.813
   * - model_duty_pct
     - 49.62, 48.84, 50.35, 49.82
   * - model_quad_error_ps
     - 0.302, 0.161, 0.258, 0.399
   * - model_eye_height_mv, model_byte_eye_height_mv
     - 107.6, 71.5
   * - model_eye_width_ui
     - 0.846
   * - model_strobe_offset_ps
     - -0.718

Victim (position 1), model against budget:

.. list-table::
   :header-rows: 1

   * - Run
     - Noise (mV rms)
     - Jitter (ps rms)
     - Seed
     - Bits
     - Counted (checker)
     - Estimated
     - Ratio
   * - ``make long-run``
     - 18
     - 2
     - 1
     - 1008032
     - 124 (124)
     - 113.7
     - 1.09
   * - harness, same settings
     - 18
     - 2
     - 2
     - 1008032
     - 112 (112)
     - 113.7
     - 0.98
   * - harness
     - 20
     - 3
     - 3
     - 1008032
     - 462 (462)
     - 433.3
     - 1.07

Every run is within the factor of 3, and no run missed.

The model's seven aggressors send PRBS7 without FFE on the ideal UI grid, so their counts (1458 to
1624 at 18 mV, 3022 to 3294 at 20 mV) are not the budget's figure for a DQ with FFE. As a further
check we called the budget's evaluate() on each log with FFE_P at 0, no duty error, the instant
moved by the victim's mean edge offset from the grid (0.36 ps, so -4.10 ps from the FFE-off eye
centre) and twice each boundary's distance from that mean as its quadrature error. It estimates
1494 to 1497 errors at 18 mV and 2994 to 2999 at 20 mV, within 10 % of every aggressor's count.

Budget at the stated noise and jitter
-------------------------------------

At ss_105c with FFE_P 10 and the trained state above, every term below is from the model's
parameters (not the transistor lane):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - main_cursor_mv
     - 145.7
   * - isi_worst_mv, isi_rms_mv
     - 50.6, 7.8
   * - crosstalk_worst_mv
     - 5.1
   * - supply_worst_mv
     - 12.3
   * - dj_pp_ps
     - 1.26, 3.05, 1.13, 0.85
   * - slicer_offset_mv_rise, slicer_offset_mv_fall
     - -0.70, 3.05
   * - slicer_aperture_ps
     - 6.25
   * - eye_centre_ps, sampling_offset_ps
     - 206.5, -0.72

With 0.5 ps rms of jitter the worst DQ (an inner one) estimates:

.. list-table::
   :header-rows: 1

   * - Noise (mV rms)
     - ber_log10
   * - 1
     - -40 (floored, -276.8 before the floor)
   * - 4
     - -38.0
   * - 6
     - -20.1
   * - 8
     - -13.0

The specification's estimated rate of at most 1e-12 for the byte holds at 0.5 ps and up to 8 mV
rms of noise at ss_105c on these parameters.

Limits of the comparison
------------------------

- The budget assumes random bits, while the model sends PRBS7. At noise well above the ISI spread,
  as in these runs, the two agree, but a budget at 1 mV says nothing that a run could count.
- Every DQ in the budget carries the victim's FFE, while the model's aggressors carry none. Their
  crosstalk (5 mV worst case) and bounce differ a little between the two.
- The budget puts every lane's edges on one UI grid and treats duty and quadrature error as jitter
  of unknown sign. This is pessimistic, most of all at boundary 1 (3.05 ps).
- Supply noise is that of the rail step in the parameter file, the die's VSS for the eight DQ and
  the strobe. The other rails of the lane are not in the model.
