Training logic and real-number model
====================================

The lane trains itself with the logic in ``rtl/``. The same logic runs in one Verilator build with
the real-number model in ``model/``, which stands for the transistor lane, the other seven DQ of the
byte, the channel and the DRAM slicers. The model reads its parameters from a file written by the
block decks at one corner and mismatch seed, so the codes the logic finds on it are the codes the
transistor benches check.

Logic
-----

The top is ``lane_logic`` (``rtl/lane_logic.sv``), with the ports listed in the README: those of
the plan's logic table, train_step, and a small register port for the FFE setting, the tuning
registers and the status. reg_rdata is combinational in reg_addr.

The 500 MHz clock is ck2g divided by four inside the logic. The 32:8 stage loads the 32-bit word of
the 500 MHz domain on the ck2g edge where the 500 MHz clock falls, two ck2g cycles from every change
of that word on either side, and sends it as four bytes on ck2g, lowest byte first. The word is a
calibration frame in steps 1 to 3, PRBS7 in step 4 and ``word`` otherwise.

rst_n clears every flip-flop at once and is released by a synchronizer in each domain on its second
edge. The 500 MHz synchronizer is cleared from the ck2g one, so it cannot release before the divider
runs. cmp_out is the only asynchronous input and passes two flip-flops. rx_word and the transfers
between ck2g and the 500 MHz domain are synchronous.

The monitor SAR converts 9 bits, MSB first, in four 500 MHz cycles a bit, so cmp_clk runs at
125 MHz:

- dac_code takes the trial code in the first cycle, with cmp_clk low.
- cmp_clk is high in the second and third cycles.
- The synchronized decision (1 when the monitored voltage is above the reference) is read at the
  end of the fourth cycle, when the next bit starts.

Every conversion first waits SETTLE cycles, whatever changed before it, because DCDL and DCC codes
move the pad's average as much as a new frame does. One conversion starts every SETTLE + 39 cycles,
which is 0.33 µs at the reset value.

The PRBS7 generator (x^7 + x^6 + 1, each new bit the XOR of bits 6 and 5 of the last seven) starts
from state 0x7F and gives 32 bits a cycle, bit 0 first, beginning 0000001. The checker seeds its
register from the last seven bits of the rx_word it aligns on, so it locks to any bit offset, and
then compares every later word with its own continuation of the sequence, so a wrong bit counts
once. A seed of seven zeros, which PRBS7 never contains, counts every bit as wrong.

Registers
---------

Addresses 0 to 7 are settings, written before train_start, and 8 to 14 are status. Address 15 reads
0. Signed values are two's complement.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Meaning
   * - 0
     - FFE_P
     - rw
     - 0
     - post-cursor units (bits 3..0) set before the strobe sweep and kept in mission mode
   * - 1
     - SETTLE
     - rw
     - 125
     - 500 MHz cycles (bits 9..0) waited before every conversion (250 ns; the filter settles to
       0.1 LSB in 150 ns at ss_105c)
   * - 2
     - UI_CODES
     - rw
     - 104
     - DCDL4 codes in one UI (bits 6..0), used when the sweep shows fewer than two failing runs
       clear of both ends, and the reference for a measured UI (99.4 to 109.3 codes a UI at the
       three corners, seeds 1, 10 and 14, so 104 is off by at most 1.5 ps of half a UI)
   * - 3
     - QEC_GAIN
     - rw
     - 27
     - DCDL0..3 codes per LSB of edge move, in 1/16 (bits 7..0); 27 is 1.69, for 0.57 ps of spacing
       an LSB and 0.35 ps a code
   * - 4
     - DCC_GAIN
     - rw
     - 5
     - DCC codes per LSB of Δ0 + Δ1 + Δ2 + Δ3, in 1/16 (bits 7..0); 5 is 0.31, for about 3.5 LSB a
       code
   * - 5
     - SWEEP_WAIT
     - rw
     - 4
     - 500 MHz cycles (bits 3..0) after each DCDL4 code before the checker aligns, for the data in
       flight
   * - 6
     - TIMEOUT_CAL
     - rw
     - 0x1E08
     - time-outs in µs of step 1 (bits 7..0, 8 µs) and step 2 (bits 15..8, 30 µs)
   * - 7
     - TIMEOUT_LINK
     - rw
     - 0x0801
     - time-outs in µs of step 3 (bits 7..0, 1 µs) and step 4 (bits 15..8, 8 µs)
   * - 8
     - STATUS
     - ro
     -
     - train_step in bits 2..0, train_done in bit 4, train_fail in bit 5, DCC stopped at an end of
       its range with more than one LSB of sum in bit 6, the fail cause in bits
       11..8
   * - 9
     - EVEN_ODD
     - ro
     -
     - (Δ0 + Δ2) - (Δ1 + Δ3) from the last QEC and DCC pass, signed LSB
   * - 10
     - A4
     - ro
     -
     - the 4-UI pulse in LSB, the scale of every timing conversion, signed
   * - 11
     - PRBS_ERRORS
     - ro
     -
     - errors the checker counted since it last aligned, saturating
   * - 12
     - SWEEP
     - ro
     -
     - one UI in DCDL4 codes measured by the last sweep in bits 7..0 (0 when it showed fewer than two
       failing runs clear of both ends), codes in passing runs that count in bits 15..8
   * - 13
     - DSUM
     - ro
     -
     - Δ0 + Δ1 + Δ2 + Δ3 at the DCC code in use, from the last pass, signed LSB
   * - 14
     - COUNTS
     - ro
     -
     - conversions since train_start in bits 7..0 (saturating), QEC and DCC passes in bits 10..8

Training sequence
-----------------

train_start clears train_done and train_fail, sets every trim to its reset value (DCDL0..3 at 32,
DCDL4 at 64, DCC at 8, ZQ_PU and ZQ_PD at 32, ffe_p at 0) and runs the steps of the README's table
in order, each under the time-out of its register. A second pulse during training restarts at
step 1. A step that cannot finish ends at its time-out, or earlier where it can tell it will not
converge, with train_fail asserted, train_step holding its number and the cause in STATUS. The
logic then sends ``word`` and holds its codes until train_start or reset. After the last step the
logic sends ``word`` and asserts train_done.

Every conversion is a 9-bit successive approximation against the R-2R after SETTLE cycles. A
conversion that ends at code 0 or 511 is out of the monitor's range and fails its step, except the
ZQ trials below. The quantities below are differences of conversions through the same switch,
filter and comparator, so the comparator and filter offsets cancel. c(P) is the conversion of a
frame P, written in UI order with bit 0 first.

- A4 = c(11111100) - c(00001100), the 4-UI pulse.
- Spacing k (CKk to CK(k+1)): c(PAIR rotated by k) - c(SINGLE rotated by k), with PAIR = 11001100
  and SINGLE = 01000100. Rotation by one moves every bit one UI later.
- Δ0 + Δ2 = c(11001100) + c(00110011) - c(11110000) - c(00111100), and Δ1 + Δ3 from the same
  frames rotated by one. Every frame of these sums has a duty of one half.

ZQ
~~

We convert the divider once to c_ref, which must be in range, so a comparator stuck at 0 or 1 fails
here. The pull-up search tries ZQ_PU = 32 first and then each lower bit, keeping a bit when the
pull-up node converts at or below c_ref, since more units raise that node. The pull-down search does
the same on ZQ_PD with the pull-up copy at the ZQ_PU found, keeping a bit when the node converts at
or above c_ref, since more pull-down units lower it. The last accepted trial is the code found and
the last rejected trial is that code plus one. Of the two, the one that converted nearer c_ref is
taken (the accepted one on a tie), so ZQ takes 13 conversions in all. A search that accepts every
trial or none has its answer beyond the array (a shorted or open ZQ resistor, for example), so the
step fails there with cause 9 rather than leave the driver at code 63 or 1.

Trial conversions may end at 0 or 511 without failing the step, because the replica nodes leave the
R-2R's range at unit counts far from the answer and the clipped value still orders the node against
c_ref. The pull-up node, for example, is below 0.4·VDDQ with fewer than about 27 units against
240 ohm, so the trial at 16 that follows a rejected 32 at a strong corner converts to 0.

QEC and DCC
~~~~~~~~~~~

A4 is converted first, and under 32 LSB the step fails. Each pass then converts twelve frames: PAIR
and SINGLE at rotations 0 to 3, then 11110000, 00111100, 01111000 and 00011110. From one pass:

- D_k is spacing k and E_k = 4·D_k - (D_0 + D_1 + D_2 + D_3), four times its error from the mean.
  QEC is done when every E_k is within ±4, which is one LSB.
- Otherwise edge k moves by x_k, with x_0 = 0 and x_(k+1) = x_k - E_k/4, less the mean of the four
  x_k so the codes stay centred. DCDL k changes by QEC_GAIN/16 codes an LSB of x_k times a step
  factor, rounded, and a higher code is a later edge. A move past 0 or 63 stops at the end, and the
  step fails when a code already at 0 or 63 must move past it.
- The step factor is shared by all four DCDLs. It starts at 1 and is halved, down to 1/8, in every
  pass where some E_k has the opposite sign to the pass before. Each DCDL keeps the part of its
  step that rounding dropped (within half a code) and adds it to its next step, so a DCDL whose
  step is under half a code still moves once the parts add up.
- The Δ sum is (Δ0 + Δ2) + (Δ1 + Δ3). DCC is done when it is at most one LSB from zero. Otherwise a
  higher code shortens every high pulse, so a positive sum raises the code by DCC_GAIN/16 codes an
  LSB, rounded and at least one code. The search keeps the last code whose sum was positive and the
  last whose sum was negative, and every step stays between them, so a gain too large for the corner
  cannot swing across zero for ever. When those two codes are neighbours, DCC takes the one whose
  sum is nearer zero and is done, because one DCC code is about 3 LSB of the sum and one LSB may not
  be reachable. At 15 with a sum that asks for a higher code, or at 0 with one that asks for a lower
  code, DCC is done if the sum is at most 3 LSB (about 0.85 ps on each boundary, or 0.35 % of 1100
  duty) and sets bit 6 of STATUS; with a larger sum the step fails.

DCC keeps its code once it is done, and QEC moves no code in a pass whose spacings are all within
one LSB. The step ends when QEC and DCC are both done in one pass, and fails after the sixth pass
otherwise, so it takes at most 2 + 6·12 = 74 conversions.

Spacing k depends on DCDLs k and k+1, so the four loops are coupled. With a step of its own for
each DCDL, a delay table that steps backwards at one code kept the four circling that code until the
sixth pass, and brackets kept for each DCDL, closing one by one, can freeze two neighbours 1.3 LSB
apart with no code left to move their spacing. The shared factor damps every loop together once
any spacing overshoots, and the carried remainder keeps every DCDL moving while a spacing is out.

FFE and strobe
~~~~~~~~~~~~~~

ffe_p is 0 in steps 1 and 2 and follows FFE_P from step 3 on, so FFE is on for the sweep. The DQ
driver takes main_pu = zq_pu − ffe_p and main_pd = zq_pd − ffe_p on its main legs
(``rtl/driver_codes.sv``), registered with ffe_p in the same cycle, so it keeps the units that ZQ
enabled whatever FFE_P is. A setting above the enabled units leaves main code 0. The ZQ replica and
the strobe driver take zq_pu and zq_pd.

The sweep sends PRBS7 and waits 63 cycles for it to replace the frames in flight. It judges codes
0, 2, ..., 126 and 127, each after SWEEP_WAIT cycles on the next 16 words (four PRBS7 periods, so
every pattern meets every serializer boundary), and goes back for the odd code wherever two
neighbouring even codes differ. A code with no error passes. At the reset values a code takes 23
cycles and the step about 3.35 µs (3.21 µs of sweep and 0.14 µs of re-check). The placement then
works on the runs of passing and failing codes:

- A passing run shorter than 4 codes counts as failing, because a code at an eye's edge can pass a
  short window by chance.
- One UI in codes is the distance between the centres of the first two failing runs that touch
  neither code 0 nor code 127 (shown in SWEEP), or UI_CODES when the sweep has fewer. A measured UI
  more than 25 % from UI_CODES fails the step (cause 11).
- The eye centre is the centre of the widest passing run with failing codes on both sides. Without
  one, it is the first failing run's centre plus or minus UI_CODES/2, on the side farther from both
  ends.
- The centre is moved by whole UIs to the place inside 0..127 farthest from both ends. Code 127 is
  never joined to code 0, because that jump is the whole range (about 1.2 to 1.4 UI), not one UI.
- The placed code and the codes max(2, run/4) either side of it, clamped to 0..127, are measured
  again and must pass. A wider re-check would fail good lanes, because a quarter UI either side
  needs 0.55 UI of open eye at ss_105c and runs past the range near its ends.

With a single failing run cut by both ends, the placement rests on UI_CODES and an error in it
moves the strobe by half the difference without a flag. On this DCDL4 that is at most 1.5 ps.

In mission mode the checker aligns once, 63 cycles after train_done so that the sweep's last PRBS
has passed it, and keeps counting, so PRBS_ERRORS counts the errors of a PRBS7 ``word`` from then
on.

Fail causes
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cause
     - Step
     - Meaning
   * - 1
     - any
     - the step's time-out ran out
   * - 2
     - 1, 2
     - a conversion ended at 0 or 511
   * - 3
     - 2
     - a DCDL0..3 code at 0 or 63 must move past its end, or DCC at 0 or 15 with more than 3 LSB of
       sum
   * - 4
     - 2
     - A4 under 32 LSB
   * - 5
     - 2
     - six passes without QEC and DCC both done
   * - 6
     - 4
     - no passing run of at least 4 codes
   * - 7
     - 4
     - every DCDL4 code passes
   * - 8
     - 4
     - the placed code fails when measured again
   * - 9
     - 1
     - a ZQ search kept every trial or none
   * - 10
     - any
     - the whole training has run 40 µs
   * - 11
     - 4
     - the measured UI is more than 25 % from UI_CODES, or the sweep shows no whole passing or
       failing run

Training time
~~~~~~~~~~~~~

At the reset values ZQ takes 13 conversions (4.3 µs), QEC and DCC 2 + 12 conversions a pass (4.6 µs
for one pass, 24.4 µs for six) and the strobe step about 3.4 µs, so training takes about 13 to
33 µs. On the nominal parameters it takes 20.2 µs with three passes (``make train-model``).

The step time-outs add up to 47 µs at their reset values, and a slow monitor or larger time-out
registers could let a training run past 40 µs without a flag. The sequencer therefore counts the
whole training from train_start and fails it with cause 10 at 40 µs (20000 cycles), in whichever
step is running. This limit is fixed and has no register.

Model
-----

``lane_model`` (``model/lane_model.sv``) stands for the transistor lane, the other seven DQ of the
byte, the coupled channel and the DRAM slicers. It works one frame a ck2g cycle: at every rise of
ck2g it takes ser_data as the next eight UIs and the codes as they stand. Its time is counted in
UIs from its first frame. The blocks are classes, one a file, each in its own package, and the
top module calls them in the order of the signal path.

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Meaning
   * - ck2g
     - in
     - 1
     - the harness's 2 GHz clock
   * - ser_data, dcdl_code, dcc_code, zq_pu, zq_pd, main_pu, main_pd, ffe_p, mon_sel, dac_code, cmp_clk
     - in
     - as the logic
     - the logic's outputs of the same names
   * - train_done
     - in
     - 1
     - the logic's status; the eye figures cover the decisions made from 32 cycles after it rises
   * - cmp_out
     - out
     - 1
     - comparator decision, changed only on a rise of cmp_clk
   * - rx_word
     - out
     - 32
     - victim slicer decisions in time order, bit 0 first

Transmitter
~~~~~~~~~~~

Boundary k (k = 0..3) has its rising pad edge at k·UI + clock_skew_ps_k + tx_rise_offset_ps_bk +
dcdl_delay(DCDLk) − dcdl_delay(32) from the start of its 4-UI period, and its falling edge
Δk = tx_delta_ps_bk − dcc_skew(DCC) later. An edge is a linear ramp with the 20 to 80 % time
edge_rise_ps or edge_fall_ps, centred on that time. Bench clock duty moves no edge.

The DQ driver has M = main_pu units on the data and P = ffe_p units on the inverted previous bit,
so N = M + P units are enabled on the pull-up side, and the pull-down side is formed the same way
from main_pd. The pull-up conductance in UI n is (b_n·M + (1 − b_{n−1})·P)/(N·drv_pu_ohm(N)).
The pad level is that of the driver into term_ohm to VDDQ, so the low level with FFE off is
VDDQ·R_pd/(R_pd + term_ohm). The Thevenin level seen by the channel is the pull-up's share of the
driver's conductance, which is (M·b_n + P·(1 − b_{n−1}))/N when pull-up and pull-down match.

Monitor
~~~~~~~

A frame is averaged from the middle of the UI before it to the middle of its last UI, so each edge
falls in exactly one frame, and a linear ramp counts as a step at its middle. Each stretch of
constant level V and length t adds V·t/R and t/R to two sums, where R is the tap's resistance,
linear in V from mon_path_ohm_low at the FFE-off low level to mon_path_ohm_high at VDDQ. The DC
nodes add their voltage over mon_path_ohm_low. Every fourth ck2g cycle the filter steps with
x = ΣV·t/R / Σt/R over those four cycles::

   y1 += (x − y1)·(1 − exp(−T/mon_tau1_ns))
   y2 += (y1 − y2)·(1 − exp(−T/mon_tau2_ns))        T = 2 ns

With mon_sel at 0 for the four cycles the filter holds. The DC nodes are
VDDQ·rzq/(rzq + zq_rep_pu(zq_pu)) for mon_sel 2, VDDQ·zq_rep_pd(zq_pd)/(zq_rep_pu(zq_pu) +
zq_rep_pd(zq_pd)) for mon_sel 3 and VDDQ/2 for mon_sel 4. On a rise of cmp_clk, cmp_out becomes
y2 > v_dac + cmp_offset_mv, with v_dac = dac_low_v + Σ over the set bits N of
(2^N + dac_bit_error_lsb_bN)·dac_lsb_mv.

Byte and channel
~~~~~~~~~~~~~~~~

The victim is the lane the logic drives. The aggressor of shift s sends the victim's own bit of
127 − s UIs before, which in PRBS7 mission data is the victim's bit s UIs ahead. That is how the
transistor lane bench drives its aggressors, so the model's mission run has the same aggressor
phases. During training the aggressors echo whatever the victim sent. An aggressor's edge in UI u
lies at u·UI after the victim's rising edge of boundary 0, on the grid where the lane bench
centres its aggressors' ramps. The lanes lie across the byte in this order, so that the victim's
neighbours are the aggressors of shifts 17 and 34.

.. list-table::
   :header-rows: 1

   * - Position
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Lane
     - shift 17
     - victim
     - shift 34
     - shift 51
     - shift 68
     - shift 85
     - shift 102
     - shift 119

The DRAM pad voltage of every lane is a superposition on its idle high of VDDQ. Each change ΔL of
its own Thevenin level adds VDDQ·ΔL·dq_step, and each change of a neighbour's adds
VDDQ·ΔL·xtalk_step, both started half a ramp (the mean of the two edge times) before the edge's
middle. The rails add s∞·V_SS(t) to every lane, high or low, where s∞ is the final value of
dq_step and V_SS the die's VSS against the board's. V_SS is the sum of rail_step_mv over every
pull-down that turns on (and less every one that turns off) among the eight DQ drivers and the
strobe, counted from a start with every DQ high and the strobe low.

The bounce reaches the DRAM pad at once because the channel's return is the die's VSS along its
whole length, while the DRAM termination and pad go to the board. The on-die decoupling holds VDDQ
to VSS within a few mV, so a driver's output moves with the bounce whichever way it drives, and the
far end sees the bounce divided as the DC swing is. In the tt_25c transistor runs under Agreement
with the transistor lane, the far end followed 0.41 to 0.44 of the die's VSS through a 6 ps lag
(the DRAM pad's capacitance), against s∞ = 0.50 here.

Strobe and slicers
~~~~~~~~~~~~~~~~~~

The strobe is high in even UIs and low in odd ones. Its pad edge at boundary k lies
strobe_pad_delay_ps + dcdl4_delay(DCDL4) − dcdl4_delay(0) after the DQ rising edge of the same
boundary. The rise slicer samples at even boundaries and the fall slicer at odd ones, at the DQ
rising edge of the boundary plus strobe_delay_ps + dcdl4_delay(DCDL4) − dcdl4_delay(0), plus
strobe_delta_ps for the fall slicer. A decision is the victim's mean DRAM pad voltage over
slicer_aperture_ps around the instant, compared with vref_v plus that slicer's offset. The
decisions are queued in UI order, and 32 at a time go to rx_word on a fall of ck2g every fourth
cycle once 48 are held.

Checks
~~~~~~

.. list-table::
   :header-rows: 1

   * - Check
     - On failure
   * - clock_duty_pct_k within 25 to 75 %
     - stops the run
   * - every edge's middle within half a UI of its boundary
     - stops the run
   * - a ramp ends before the next edge of the same sign starts
     - stops the run
   * - pad level within the rails; DRAM pad within −0.1·VDDQ and 1.1·VDDQ
     - stops the run
   * - main_pu + ffe_p and main_pd + ffe_p within the driver tables
     - stops the run
   * - ffe_p not 0 only with more main units than ffe_p in pull-up and pull-down
     - stops the run
   * - mon_sel at most 4
     - stops the run
   * - filter within the R-2R range at a rise of cmp_clk with mon_sel 1 to 4
     - warns once for each run of such strobes, because the logic flags a conversion that ends
       at code 0 or 511

Figures
~~~~~~~

``report()`` prints these model figures. The timing and resistance figures are taken at the codes
held at the end of the run. The eye figures are taken over the decisions made from 32 ck2g cycles
(256 UI) after train_done rises, once every aggressor echoes mission data, and they are left out
with a warning when fewer than 127 decisions (one PRBS7 period) were made.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - model_duty_pct
     - 1100 duty at the pad for alignments 0 to 3, one line each
   * - model_quad_error_ps
     - \|spacing − UI\| for the rising-edge spacings CK0 to CK90 through CK270 to CK0, one line each
   * - model_even_odd_ps
     - (Δ0 + Δ2) − (Δ1 + Δ3)
   * - model_zq_pullup_ohm, model_zq_pulldown_ohm
     - drv_pu_ohm(main_pu + ffe_p) and drv_pd_ohm(main_pd + ffe_p), the DQ driver's resistance
   * - model_eye_bits
     - decisions in the eye figures
   * - model_eye_height_mv
     - lowest one less highest zero of the victim's DRAM pad at the sampling instants
   * - model_byte_eye_height_mv
     - the least eye height of the eight lanes, each sampled at the victim's instants
   * - model_eye_width_ui
     - opening at vref_v around the sampling instants, as the lane bench measures it
   * - model_strobe_offset_ps
     - sampling instants less the victim's eye centre at the DRAM pad, within ±UI/2

Agreement with the transistor lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We compared the model's eye height with transistor lane runs on the codes the logic found on the
model, with the lane bench's PRBS7 words, aggressor phases and eye definition (287 bits, lowest one
less highest zero at the slicers' instants). The transistor runs call the lane bench's functions
with the waveforms kept and are not sign-off runs. Each corner ran once with the bench's far loads
on aggressors 2 to 6 and once with those five on single lossy lines built from the DQ ladder's
sections.

.. list-table::
   :header-rows: 1

   * - Corner and codes (seed 1)
     - Transistors, far loads
     - Transistors, lossy lines
     - Model
   * - tt_25c: ZQ 40/40, DCDL0..3 33, 19, 49, 27, DCC 6, FFE_P 9, DCDL4 106 (model 107)
     - 98.0 mV
     - 115.4 mV
     - 126.4 mV
   * - ss_105c: ZQ 50/48, DCDL0..3 35, 19, 50, 23, DCC 7, FFE_P 10, DCDL4 24
     - 90.7 mV
     - 101.2 mV
     - 109.8 mV

A far load is an ideal lossless line, so its termination current arrives as a sharp step and
bounces the die's VSS by 15.3 mV for about 25 ps at tt_25c, against a 5.0 mV peak for a driver on
the lossy ladder, which is what rail_step_mv holds. The model applies rail_step_mv to every driver,
so it does not see these spikes, and with the far loads it is 29 % (tt_25c) and 21 % (ss_105c)
above the transistors. In the tt_25c run the spikes cost 18 mV of eye, because the DRAM pad
follows the die's VSS at once and the slicers sample 11 ps after the near end's UI boundaries,
on the tail of the spikes. With the lossy lines, the die's VSS bounce at the slicer instants
agrees with the model's to 3.4 against 3.9 mV rms (correlation 0.89), and the model's eye is 9.5 %
(tt_25c) and 8.5 % (ss_105c) above the transistors'. Of the remaining difference at tt_25c:

- the strobe's far-end crossings move with the bounce (about 0.07 ps per mV of the die's VSS), so
  the slicer instants carry 1.1 ps rms of jitter, which costs the transistor eye 2.9 mV and is not
  in the model;
- the lane's pad edges come 9 ps (DQ) and 6 ps (strobe) earlier than in the pattern run into local
  terminations that the model's timing parameters come from, so the model samples about 2 ps
  earlier against the DQ eye, where the eye height changes by about 2.5 mV/ps;
- the transistor's far-end levels lie 3.9 mV (ones) and 3.0 mV (zeros) below the linear
  superposition on average, with 1.5 mV rms about that. The driver's level dependence shows as at
  most 1.4 mV between the four FFE states, and the crosstalk moves the eye by 0.3 mV.

Aggressors 2 to 6 of the lane bench now run on those lossy lines (``channel/far_load.sp``, the
DQ line of the coupled ladder without its neighbours), as every line of a real byte shares the
victim's channel, and the lane bench prints ``model_eye_error_pct`` from its own run.

Harness
~~~~~~~

``make harness`` builds ``build/harness/Vharness`` with Verilator from RTL_SOURCES, MODEL_SOURCES
(``model/model.mk``) and ``model/harness.sv``. The harness drives ck2g at 2 GHz and rst_n, writes
FFE_P, pulses train_start and runs until train_fail, until mission mode has run for
mission_cycles, until the step stop_after has ended, or until max_cycles. It prints the codes
(zq_pu, zq_pd, dcdl0 to dcdl4, dcc, ffe_p, main_pu, main_pd, and calibration_main_pu,
calibration_main_pd and calibration_ffe_p as the QEC and DCC step left them, FFE off),
training_us from the last train_start, train_done,
train_fail, fail_step (0 unless train_fail is asserted) and train_step, then four registers read
through the register port (mission_prbs_errors from PRBS_ERRORS, or 65535 when training did not
finish, even_odd_lsb from EVEN_ODD, a4_lsb from A4, status from STATUS and qec_passes from
COUNTS), then the model figures. In mission mode ``word`` carries PRBS7.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Meaning
   * - +params=FILE, +override=FILE
     -
     - parameter files
   * - +ffe=N
     - 0
     - FFE_P written after every reset
   * - +cmp_stuck=0|1
     -
     - cmp_out held at that value for the logic
   * - +restart_us=T
     -
     - a second train_start at T µs
   * - +reset_us=T
     -
     - rst_n asserted for 16 ck2g cycles at T µs, then FFE_P and train_start again
   * - +max_cycles=N
     - 200000
     - ck2g cycles run at most
   * - +mission_cycles=N
     - 1024
     - ck2g cycles of mission mode after train_done
   * - +stop_after=N
     - 0
     - stop once step N has ended (0 runs on to mission mode)
   * - +regA=N
     -
     - register A (0 to 15) written with N after every reset, after FFE_P
   * - +best_radius=N
     -
     - print the best codes near the trained ones, DCDL0..3 searched N codes either side
   * - +eye_dump=FILE
     -
     - one line for each decision in the eye figures: far-end slot, instant in ps, the victim's
       DRAM pad voltage and V_SS in V, and the eight lanes' bits at that slot (lane 0 first)

With +best_radius the harness searches the model's own tables after the run. The best DCC code is
the one whose Δ0 + Δ1 + Δ2 + Δ3 is nearest zero over all 16 codes, which is what DCC aims for. The
best DCDL0..3 codes are those within N codes of the trained ones whose worst spacing error
(|spacing - UI|) is least, ties going to the codes nearest the trained ones, because shifting all
four codes together leaves the spacings nearly equal. It prints best_dcc, model_delta_sum_ps and
model_best_delta_sum_ps, best_dcdl0 to best_dcdl3, model_worst_spacing_error_ps and
model_best_spacing_error_ps.

The logic bench passes +best_radius=3 and holds every case that trains to these codes. The trained
DCC code's sum may be further from zero than the best code's by at most one LSB of a frame
conversion (4·UI/A4, 1.15 ps at A4 = 218), because DCC ranks two codes by sums converted to whole
LSB. The trained DCDL codes' worst spacing error may exceed the best's by the same 1.15 ps, which
is two LSB of spacing: QEC stops with every spacing within one LSB, and each spacing it reads may
be one LSB off. A DCC choice one code worse is caught wherever its sum is more than one LSB
further from zero than the best code's. On the nominal parameters codes 6 and 5 give -1.87 and
+2.13 ps, 0.26 ps apart, and the logic itself ends at 5 with a +30 mV comparator offset.

A training on ``tests/cases/model_synthetic.txt`` (512-point step responses) takes 16.7 µs of
simulated time and about 2 s of one core. On the nominal parameters (2048-point step responses) a
20.8 µs training takes about 7 s and the default mission run about 7 s more.

Parameter file
--------------

The model reads one or more files of ``name = value`` lines at start-up (``+params=FILE``, and
``+override=FILE`` for a later file whose names replace earlier values). ``#`` starts a comment. A
name that the model does not know, a name it needs that no file gives, a value that is not a
number, or a name given twice in one file stops the run with a message that names it. Every name
below is needed except vdd_v, which the model accepts and does not use. Tables are given one entry
a line, with the index in the name in exactly the digits shown, and must run without a gap from
index 0. The step responses have 256 to 10000 points. Times are in ps and voltages in V unless the
name says otherwise.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - vdd_v, vddq_v
     - core and VDDQ supply
   * - ui_ps
     - unit interval (62.5)
   * - clock_skew_ps_k, clock_duty_pct_k (k = 0..3)
     - the bench clocks' rising-edge skew and duty at the DCDL inputs
   * - tx_rise_offset_ps_bk (k = 0..3)
     - rising pad edge at UI boundary k from its ideal time, less the mean of the four, at DCDL
       codes 32 and DCC code 8, with the bench clock skew taken out (the data path's own offset)
   * - tx_delta_ps_bk (k = 0..3)
     - falling minus rising pad edge time at boundary k, DCC code 8 (Δk)
   * - edge_rise_ps, edge_fall_ps
     - 20 to 80 % pad edge times into the local 50 ohm
   * - dcdl_delay_ps_cNN (NN = 00..63)
     - DCDL0..3 delay against code
   * - dcdl4_delay_ps_cNNN (NNN = 000..127)
     - DCDL4 delay against code
   * - dcc_skew_ps_cNN (NN = 00..15)
     - pad rise delay minus fall delay against DCC code, less the same at code 8, so
       Δk(code) = tx_delta_ps_bk - dcc_skew_ps(code)
   * - drv_pu_ohm_cNN, drv_pd_ohm_cNN (NN = 00..63)
     - DQ driver pull-up and pull-down at 0.75·VDDQ against enabled units (code 0 is open, given as
       1e9)
   * - zq_rep_pu_ohm_cNN, zq_rep_pd_ohm_cNN (NN = 00..63)
     - ZQ replica pull-up and pull-down arrays at VDDQ/2 across them (code 0 as 1e9)
   * - rzq_ohm
     - off-chip ZQ resistor
   * - term_ohm
     - the pad's termination to VDDQ in pattern runs and at the DRAM
   * - mon_path_ohm_high, mon_path_ohm_low
     - switch plus series resistor of the monitor tap with the pad at its high and low level
   * - mon_tau1_ns, mon_tau2_ns
     - the monitor filter's two time constants
   * - cmp_offset_mv
     - comparator trip point less the reference (cmp_out is 1 above it)
   * - dac_low_v, dac_lsb_mv
     - R-2R output at code 0 and its mean step
   * - dac_bit_error_lsb_bN (N = 0..8)
     - each bit's weight less its ideal 2^N, in LSB
   * - dq_step_tNNNN
     - DRAM-pad step response of the DQ channel to a 0-to-VDDQ step of a 48 ohm source with the
       driver's edges, as a share of VDDQ, every UI/16 from the start of the source's ramp
   * - xtalk_step_tNNNN
     - the same at the victim's DRAM pad for a step on one neighbour, the victim's source held low
   * - rail_step_mv_tNNNN
     - the die's VSS against the board's for one driver turning its pull-down on into its channel,
       every UI/16 from the start of the ramp
   * - strobe_pad_delay_ps
     - strobe pad edge at a boundary less the DQ pad's rising edge at the same boundary, DCDL4 at
       code 0 (places the strobe's rail bounce)
   * - strobe_delay_ps
     - DQ pad edge at a boundary to the sampling instant of the slicer that the strobe edge of the
       same boundary clocks, DCDL4 at code 0
   * - strobe_delta_ps
     - the falling-edge slicer's sampling instant less its ideal place one UI after the rising one
   * - slicer_offset_mv_rise, slicer_offset_mv_fall
     - input offset of each DRAM slicer
   * - slicer_aperture_ps
     - width of each slicer's sampling window
   * - vref_v
     - the DRAM's VREF
