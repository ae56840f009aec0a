# DQ write lane, 16 Gb/s POD, ASAP7

This IP is the write lane of a GDDR-style memory-controller PHY: one DQ bit and its strobe at
16 Gb/s NRZ (UI = 62.5 ps), pseudo-open-drain into 50 ohm to VDDQ at the DRAM, quarter-rate
clocked from four quadrature clocks at 4 GHz. It is designed at transistor level on ASAP7 FinFETs
at 0.7 V +-5 % (core and VDDQ), 0 to 105 C, and simulated in ngspice. Four 6-bit switched-load
DCDLs trim the quadrature phases, a CMOS 8:4 and 4:1 serializer feeds a segmented POD SST driver
with ZQ and post-cursor FFE legs, and the duty and quadrature trims are found from pre-coded
patterns averaged at the driver output, so clock-path skew, data-path rise-fall mismatch and
monitor offset are corrected where they close the eye.

```
 8 bits @ 2 GHz ──► 8:4 (CK2G) ──► 4 retimers (CK270, CK90) ─┬► 4:1 main ─► predriver + DCC ─┐
 CK0..CK270 ─► DCDL0..3 ─► trimmed phases ──┬────────────────┘└► 4:1 post ─► predriver ──────┤
                                            ├► ÷2 ─► CK2G                                    ▼
                                            └► 4:1 (1010, 0101) ─► 2x DCDL4 ─► 2x predriver ─► 2x driver    DQ driver (POD SST, ZQ, FFE)
                                                                         │                    │
                                                               DQS_t, DQS_c pads           DQ pad ─► monitor switch ─► R, RC ─► StrongARM ◄─ R-2R 9b
                                                                         │                    │
                                                             two strobe channels      coupled DQ channel (9 dB, FEXT -33.8 dB with pads at 8 GHz)
                                                                         │                    │
   DRAM ball:                                  strobe receiver (DQS_t) ─► slicer clocks ─► two StrongARM slicers ◄─ DQ, VREF
   ZQ: replica (5x unit resistance) against the off-chip 240 ohm, and the pull-down replica against it
```

## Results

Figures from the clean-clone CI run of commit 30a60a0 (2026-12-23): `signoff run
signoff/lane.toml` (`train`, `lane`, `ffe` and `logic` benches), except where a row names another
run. The transistor figures are from the schematic netlists, on the codes that the logic found on
the model at the same corner and seed. Model and link-budget figures are marked model.

The transistor figures now carry the wire estimate for every net, 0.15 fF for each load pin that a
net reaches (see `doc/datasheet.rst`). The FFE deck solves operating points only, so the wire load
does not enter its figures. Before the estimate, the CI run of 467fa25 gave 120.4, 105.7 and
133.6 mV of eye at tt_25c, ss_105c and ff_0c.

| figure | tt_25c | ss_105c | ff_0c | specification row |
|---|---|---|---|---|
| PRBS7 errors / bits compared, aggressors switching (`lane`, schematic) | 0 / 263 | 0 / 263 | 0 / 263 | prbs_tt, prbs: 0; at least 254 bits |
| eye height at the slicers' instants, DRAM pad (`lane`, schematic) | 119.2 mV | 104.3 mV | 132.0 mV | eye_height: at least 80 mV at ss_105c |
| eye width at VREF (`lane`, schematic) | 0.752 UI | 0.728 UI | 0.788 UI | eye_width: at least 0.50 UI at ss_105c |
| energy per bit of the DCDLs, muxes, DQ driver and termination (`lane`, schematic) | 0.312 pJ | 0.267 pJ | 0.343 pJ | energy: at most 0.8 pJ/bit at tt_25c |
| energy per bit of the strobe pair: DCDL4s, predrivers, legs, both terminations (`lane`, schematic) | 0.530 pJ | 0.485 pJ | 0.581 pJ | none (DR26) |
| eye at each eye's own centre, transistors against model, same PRBS7 bits (`lane`) | 121.8 against 129.0 mV, 5.9 % | 106.0 against 115.6 mV, 9.0 % | 131.0 against 140.3 mV, 7.1 % | model_agreement: at most 20 % |
| sampling instants from their own UI's eye centre, UIs 0 to 3 (`lane`, schematic) | +2.5, +3.9, +3.3, 0.0 ps | +3.2, +6.1, +4.5, -0.3 ps | +2.3, +4.2, +1.3, +2.0 ps | none (DR25) |
| aggressors quiet against switching, 20 words, 143 bits compared (`dr4_lane` at ss_105c, run on the working tree committed as 4a5df96, schematic) | | eye 113.5 against 105.7 mV (7.8 mV), width 0.812 against 0.752 UI | | none (DR4) |
| training time, seeds 1, 10, 14 (`train`, model) | 20.2, 20.2, 24.1 µs | 20.2, 20.2, 20.2 µs | 24.2, 20.2, 24.2 µs | training_time: at most 40 µs |
| random noise at the slicer input, measured by the block decks, seeds 1, 10, 14 (`train`, schematic) | 1.69, 1.69, 1.64 mV rms | 1.96, 1.95, 1.90 mV rms | 1.64, 1.64, 1.58 mV rms | ber_noise: at least 1 mV assumed |
| random jitter of the sampling instant, measured, seeds 1, 10, 14 (`train`, schematic) | 1.49, 1.50, 1.54 ps rms | 2.07, 2.10, 2.16 ps rms | 1.21, 1.21, 1.25 ps rms | ber_jitter: at least 0.5 ps assumed |
| error rate of the worst DQ at the measured noise and jitter, seeds 1, 10, 14 (`train`, model estimate) | below 1e-40, 1e-27.1, 1e-25.7 | 1e-24.9, 1e-22.2, 1e-14.3 | below 1e-40 for all three | ber: at most 1e-12 |
| noise and jitter at which the worst DQ reaches 1e-12, seeds 1, 10, 14 (`train`, model) | 9.2, 7.3, 7.5 mV; 3.7, 2.9, 2.8 ps | 7.9, 6.7, 4.5 mV; 3.6, 3.3, 2.5 ps | 10.0, 8.4, 8.2 mV; 3.9, 3.4, 3.4 ps | none |
| ZQ pull-up on the codes while calibrating, FFE off, seeds 1, 10, 14 (`train`, schematic) | 47.7, 47.9, 47.9 ohm | 48.2, 48.3, 48.3 ohm | 47.1, 47.3, 47.3 ohm | zq_pullup: 43.2 to 52.8 ohm |
| ZQ pull-down, the same (`train`, schematic) | 48.0, 47.9, 48.0 ohm | 49.1, 49.1, 49.1 ohm | 47.9, 47.8, 47.9 ohm | zq_pulldown: 43.2 to 52.8 ohm |
| pull-up in mission mode, FFE_P 10, 12 and 7, every leg one way, seeds 1, 10, 14 (`train`, schematic) | 47.9, 47.8, 47.8 ohm | 48.1, 48.3, 48.3 ohm | 47.3, 47.2, 47.3 ohm | zq_pullup_mission: 43.2 to 52.8 ohm |
| pull-down in mission mode, the same (`train`, schematic) | 47.9, 47.9, 47.9 ohm | 49.1, 49.1, 49.1 ohm | 47.8, 47.9, 47.8 ohm | zq_pulldown_mission: 43.2 to 52.8 ohm |
| 1100 duty, four alignments, seeds 1, 10, 14 (`train`, schematic) | 50.36 to 50.93, 49.27 to 49.75, 49.30 to 50.00 % | 49.75 to 50.78, 49.82 to 50.27, 48.90 to 50.66 % | 49.25 to 49.67, 48.97 to 50.07, 49.79 to 50.47 % | duty: 48.5 to 51.5 %; duty_stretch: 49 to 51 %, missed at ss_105c and ff_0c |
| quadrature error, worst UI of seeds 1, 10, 14 (`train`, schematic) | 0.68, 1.30, 1.10 ps | 0.32, 1.02, 0.79 ps | 0.64, 0.75, 0.34 ps | quad_error: at most 2 ps |
| strobe alternation at the placed code, seed 1 (`train`, schematic) | 0.09 ps | 0.03 ps | 0.09 ps | none (DR10 budget 0.25 ps) |
| model's frame averages against the transistors', worst of six frames, seeds 1, 10, 14 (`train`) | 1.6, 2.4, 2.4 LSB | 1.8, 1.0, 2.6 LSB | 1.3, 2.2, 1.5 LSB | none (DR13) |
| FFE de-emphasis, codes 0 and 15, steps (`ffe`, schematic, ZQ codes from the deck's own search) | 0 to 12.0 dB, 15 | 0 to 8.1 dB, 15 | 0 to 25.2 dB, 15 | ffe_zero 0.1 dB, ffe_range 6 dB, ffe_steps 6 |

The error-rate figure is a statistical estimate from the model's measured responses, with the
noise and jitter that the block decks measured at the same corner and seed. The noise sum holds
the slicer, termination and VREF noise. The jitter sum holds the DCDL, serializer, predriver,
strobe-path and supply-induced jitter, the last from a stated 2 mV rms of random core-rail noise.
Both sums lie above the specification's least values at every corner, so the budget assumes the
measured ones.

The least margin is seed 14 at ss_105c, whose DRAM slicer offset lies beyond 2 sigma. Its model
places two of its four sampling instants 7.1 and 8.1 ps before their eye centres, and the worst DQ
reaches 1e-12 at 4.5 mV rms of noise or 2.5 ps rms of jitter. A million-bit model run at ss_105c
counted errors within a factor of 1.4 of the estimate at two raised noise levels, and none at the
measured noise and jitter (`make long-run` at 41a4f81, `doc/long_run.rst`). A transistor run of
263 bits shows only that those bits were received.

The duty and quadrature rows are met at every corner and seed. The stretch row duty_stretch
(50 ±1 %) is missed at two corners:

- ss_105c, seed 14, fourth alignment: 48.90 %, where the model gives 48.85 %.
- ff_0c, seed 10, first alignment: 48.97 %, where the model gives 49.34 %.

This is not a CI failure, because sign-off prints a stretch row as a note and does not judge it.
The verdict line reads `SIGNOFF OPEN lane (not signed off)` with 23 of 30 spec items passed. The
seven open items are the flow rows, whose OpenROAD flow script is not built yet (`signoff/pending`),
and the CI run returned 0.

The other stretch rows are met. The lane at ss_105c with doubled wire loads (wire=2) received all
263 bits, with an eye of 86.9 mV and 0.700 UI. Its eye at the centre is 94.5 mV on the transistors
against 115.5 mV on the model, 22.2 % apart. That is above the 20 % of model_agreement, which
sign-off judges at wire=1 only. Nothing here is from an extracted layout, and no layout exists yet.

In mission mode the DQ driver holds the units that ZQ enabled, FFE_P of them on the post-cursor,
because the logic takes them out of the main code (main_pu and main_pd). The datasheet
(`doc/datasheet.rst`) gives the channel, the package and the crossed corners
(`doc/crossed_corners.rst`). Its lane tables come from lane runs at 984ba75 under the same wire
estimate. It also holds the margin table at wire=1 and wire=2 (`doc/wire_margins.rst`), from the
runs that the table names. Three of those runs are missing: the train bench at tt_25c and ff_0c and
the lane at ff_0c, each with wire=2.

The whole CI run (`.ci/run` on a clean clone, empty HOME, 8 cores) took 55.6 minutes of wall time and
316.0 CPU minutes (user plus sys), with 927 unit tests passed and 3 expected failures. The run
shared the machine with other simulations, so its wall and CPU times are above those of an idle
machine. Bench CPU minutes as the benches print them:

| bench | tt_25c | ss_105c | ff_0c | ss_105c, wire=2 |
|---|---|---|---|---|
| `train` | 57.07 | 46.57 | 52.77 | |
| `lane` | 30.05 | 27.08 | 35.20 | 26.45 |

The `train` bench runs niced under the lanes. The lane's PRBS runs are the longest single jobs
(15.1 to 24.4 CPU minutes), then the check runs (4.2 to 5.6) and the parameter step's pattern runs
(3.9 to 4.5). Every ngspice run prints its CPU time and Newton iterations in the bench's log. In
this run five of the train bench's block decks failed a first try and converged on a later one
(`doc/notes.rst`):

- tt_25c, seed 10, stages_receiver, with the second bias.
- tt_25c, seed 14, stages_driver, with ngspice's own operating-point search.
- tt_25c, seed 14, stages_strobe, with the 1 Gohm shunt.
- ff_0c, seed 10, stages_dcdl, with ngspice's own operating-point search.
- ff_0c, seed 14, supply_steps, with the 1 Gohm shunt.

The review runs met every plan figure. The DR1 worst margin is 20.4 ps against 20 ps at ss_105c,
the DR4 closure at the DRAM pad is 4.2 mV at ss_105c, and the DR7 duty is 50.8 to 51.5 %.

## Training logic

The lane trains itself with the SystemVerilog logic in `rtl/` (top `lane_logic`). Its ports are
below; its registers, the conversion arithmetic and the fail causes are in `doc/training.rst`.
The 500 MHz domain is ck2g divided by four inside the logic, and rst_n is released synchronously
in each domain.

| port | dir | width | clock | meaning |
|---|---|---|---|---|
| ck2g | in | 1 | | 2 GHz from the analog divider |
| rst_n | in | 1 | async | reset |
| word | in | 32 | 500 MHz | mission data, bit 0 sent first |
| train_start | in | 1 | 500 MHz | start full training; a second pulse restarts it |
| ser_data | out | 8 | ck2g | to the 8:4 mux, bit 0 sent first |
| dcdl_code | out | 31 | 500 MHz | DCDL0..3 in bits 6k+5..6k, DCDL4 in bits 30..24 |
| dcc_code | out | 4 | 500 MHz | predriver rise-fall skew |
| zq_pu, zq_pd | out | 6 each | 500 MHz | units enabled by ZQ, to the ZQ replica and the strobe driver |
| main_pu, main_pd | out | 6 each | 500 MHz | the DQ driver's main legs: zq_pu − ffe_p and zq_pd − ffe_p |
| ffe_p | out | 4 | 500 MHz | the DQ driver's post-cursor legs, taken from the enabled units |
| mon_sel | out | 3 | 500 MHz | 0 off, 1 DQ pad, 2 ZQ pull-up node, 3 ZQ pull-down node, 4 VDDQ/2 divider |
| dac_code | out | 9 | 500 MHz | R-2R reference |
| cmp_clk | out | 1 | 500 MHz | comparator strobe, 125 MHz |
| cmp_out | in | 1 | async | comparator decision, resynchronized by two flip-flops |
| rx_word | in | 32 | 500 MHz | slicer decisions in time order, bit 0 first, for the PRBS checker |
| train_done, train_fail | out | 1 each | 500 MHz | status |
| train_step | out | 3 | 500 MHz | step running, or the failing step while train_fail is asserted |
| reg_addr, reg_wdata, reg_write | in | 4, 16, 1 | 500 MHz | register write port |
| reg_rdata | out | 16 | 500 MHz | register read data at reg_addr |

train_start runs the steps below in order. A step that cannot converge ends by its time-out, or
earlier where it can tell, with train_fail asserted and train_step holding its number. Every
calibration quantity is a difference of two 9-bit conversions through the same monitor switch,
filter and comparator, so their offsets cancel.

| step | name | what it does | time-out |
|---|---|---|---|
| 1 | ZQ | converts the VDDQ/2 divider, then binary-searches ZQ_PU on the pull-up replica node and ZQ_PD on the pull-down replica node against that conversion | 8 µs |
| 2 | QEC and DCC | FFE off; converts the pre-coded frames (the four 1100 and 0100 alignments, the equal-duty Δ frames of both sets), moves DCDL0..3 with one shared step factor until the rising-edge spacings are within one LSB of their mean, and DCC until Δ0 + Δ1 + Δ2 + Δ3 is at zero | 30 µs |
| 3 | FFE | sets ffe_p from the FFE_P register | 1 µs |
| 4 | strobe | sweeps every second DCDL4 code on 16 words of PRBS7 and fills in beside run edges, places the strobe at the centre of a passing run of at least 4 codes, moved by whole UIs to stay in range, and checks the codes a quarter run either side again | 8 µs |
| 5 | mission | sends `word`, with the PRBS7 checker counting on rx_word | |

The whole training also has its own 40 µs time-out (cause 10), because the step time-outs add up
to 47 µs.

The logic trains on a SystemVerilog real-number model (`model/`) of the lane, the other seven DQ
of the byte, the coupled channel and the DRAM slicers, built with it by Verilator. The model reads
a parameter file written by the block decks (`bench/model_params.py`); `model/params/nominal.txt`
is the one for tt_25c and mismatch seed 1, generated by `make params`.

| figure (nominal parameters, tt_25c, seed 1) | value | from |
|---|---|---|
| training time (`make train-model`, FFE_P 9 from the first link budget) | 20.2 µs, three QEC and DCC passes | model |
| codes found | ZQ_PU 40, ZQ_PD 40, main_pu and main_pd 31 with FFE_P 9, DCDL0..3 33, 18, 48, 28, DCC 6, DCDL4 111 | model |
| duty and quadrature error after training | 49.58 to 50.30 %, at most 0.45 ps | model |
| eye at the DRAM pad after training, 7976 mission bits | 126.2 mV, 0.890 UI, strobe 1.5 ps before the eye centre, 0 PRBS errors | model |
| logic bench (`make logic-bench`), each training also checked against the best codes the harness finds on the same model | 44 cases, 0 failed checks | model |
| reset test | 0 unknown outputs | Icarus |
| DR8 sweep (`make dr8`, 484 points, run on the logic and nominal file before QEC's shared step and not rerun since) | worst final errors 0.63 % and 0.87 ps against 1.2 % and 1.6 ps | model |
| quick synthesis (`make synth`, RVT typical, in the CI run of 467fa25) | 7290 cells, 1039 µm² | Yosys |

The model's eye is an estimate with no noise or jitter added. The lane bench compares it with the
transistor lane's at every corner on the same codes, words and aggressor phases
(`model_eye_error_pct`); the statistical error rate with its noise and jitter comes from
`model/link_budget.py`, checked against errors counted on the model in `make long-run`
(`doc/long_run.rst`).

## Sign-off

The project is judged by `signoff`, a tool this project needs and does not contain (it is
installed on the build machine). Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `signoff/lane.toml` includes the locked specification rows (`signoff/lane.limits.toml`, an
exact copy) and lists the leaf cells and the benches. `signoff/pending` lists every row not met
yet, with its reason, and every part of the specification not built yet; CI prints it, and the
run ends `SIGNOFF OPEN` while it holds anything.

## Commands

Set up and run the whole transistor lane at tt_25c:

    make lane

Build, run the unit tests, lint and synthesise the logic, run the design review runs, and sign off
(this is what CI runs):

    make check

Both need ngspice 45, xschem 3.4, Verilator 5, Icarus Verilog 13, Yosys, `signoff`, GNU make, a
C++ compiler and Python 3 with its venv module. Each makes `build/venv` with the packages of
`requirements.txt` the first time it runs and puts it first on the benches' PATH. The kit is read
from `$PDK_ROOT/asap7`.

| make target | what it does |
|---|---|
| `all` | netlists every xschem cell into `build/cells` and every SPICE level into `build/spice`, adding junction areas and wire loads |
| `test` | unit tests of the measurement code and the build tools |
| `dr1`, `dr4`, `dr7`, `dr10` | design review runs at the three corners, each held to the plan's figure; `dr4` and `dr10` first train the logic on their own model of the corner; `dr10` moves the strobe over one UI in eight phases and prints its sweep |
| `review` | the review runs CI makes: `dr1` and `dr7` at the three corners and `dr4` at ss_105c, where its plan figure is set |
| `dr4-lane` | the lane at ss_105c with its aggressors switching and quiet on the same 20 words and codes, printing the eye they cost (DR4) |
| `params` | the block decks at tt_25c and seed 1, writing `model/params/nominal.txt` |
| `harness` | the Verilator build of the logic, the model and the harness (`build/harness/Vharness`) |
| `train-model` | the logic trained on the model from the nominal parameters, printing its codes and `training_us` |
| `logic-bench` | the self-checking logic bench around the model and the Icarus reset test (sign-off's `logic` bench) |
| `reset-test`, `lint`, `synth` | the Icarus reset test alone, Verilator's lint, and a quick Yosys synthesis to the kit's cells |
| `dr8` | the model sweep of true duty and spacing errors over +-3 LSB, written to `doc/dr8_sweep.rst` |
| `long-run` | the logic trained as the train bench trains it, then a million PRBS7 bits a DQ on the model at ss_105c at two raised noise levels (held to a factor of 3 of the link budget) and at the measured level, counted errors against the estimate |
| `bathtub` | the link budget's worst DQ against sampling phase at ss_105c (`doc/bathtub_ss.png`) |
| `seed-scan` | the comparator and DRAM slicer offsets of seeds 1 to 40, and the seeds beyond 2 sigma (`doc/seeds.rst`) |
| `lane` | the lane bench at tt_25c |
| `signoff` | `signoff run signoff/lane.toml`, every bench at every corner |
| `channel-plot` | the channel bench at tt_25c (loss, crosstalk bare, with pads and with the coupling doubled, input impedance) and `doc/channel_loss.png` |
| `wires` | every bench with a row at the three corners with wire=1 and wire=2 (about 350 CPU min), and the datasheet's margin table `doc/wire_margins.rst` |
| `crossed` | each block's shortest bench (the block decks with the logic trained on their model, `ffe`, `dr1`, `dr7`) at the eight crossed corners, and `doc/crossed_corners.rst`; `make -j2 crossed` runs two at once |

## Files

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells (the strobe's 4:1 `strobe_mux` among them), with the reason for each device size beside it, and the ASAP7 device symbols |
| `spice/` | hand-written levels above the cells: serializer, driver array, ZQ replica, monitor, transmitter, strobe path, DRAM receiver |
| `channel/` | coupled DQ channel, strobe channel, pads, the byte's and the core's package networks and the aggressor driver; the ladders, their ball and via sections and the ball map's VSS count come from `tools/channel_fit.py`. The ladders have one reference, which the lane ties to the die's VSS |
| `bench/` | `lane.py` (the `train`, `lane` and `aggressors` benches), `deck.py` (corner set-up and deck assembly), `patterns.py` (pattern runs and their frame figures), `model_params.py` (the model's parameters from the block decks), `training.py` (parameter files, FFE setting and the logic on the model through the harness), `supply.py` (the DR4 and DR10 supply deck), `rails.py` (the die rails' swings, the equal-edge spread and the energy by block), `noise.py` (the stage noise decks and the noise and jitter extraction), `measure.py` (waveform measurements), the ffe deck and its post script, the design review decks, and the block decks in `bench/blocks/`. Imports run one way: deck, patterns, model_params, training, supply, lane |
| `rtl/` | the training logic, one block a file, and its make fragment |
| `model/` | the real-number model, the Verilator harness, the link budget (`link_budget.py`) and the parameter files of tt_25c and ss_105c |
| `tb/` | the self-checking logic bench, the DR8 sweep and the Icarus reset test |
| `tools/` | netlist post-processing (junction areas, mismatch, wire loads), the channel fit, the plan check of the review runs, the datasheet's margin table (`corner_table.py`) and the crossed corners (`crossed.py`) |
| `tests/` | unit tests; `tests/cases/` holds inputs written here |
| `doc/` | the datasheet, design review table, design failure notes, the training logic, the complementary strobe, plots |

No behavioural stand-in is kept: every block of the lane deck is transistors, and the only
behavioural elements are the bench's own sources (clocks, data, the VREF level behind its tap,
aggressors).

## How the benches work

The `train` and `lane` benches (`bench/lane.py`) run at each corner on the cells signoff hands
them, in three steps, and their transistors never search for a code:

1. Block decks. For each mismatch seed the block decks (`bench/blocks/`) and one transmitter
   pattern run at mid codes, with the strobe running, measure every parameter the model reads and
   write the seed's parameter file (`bench/model_params.py`). The runs go three at a time, each in
   its own folder. The block decks also measure the budget's random terms (`bench/noise.py`): the
   DRAM slicer's input-referred noise by `.noise` of its pair and tail at mid-integration, and the
   termination and VREF noise, each weighted by the slicer's integration window; the jitter of the
   DQ and strobe paths stage by stage, each stage's output noise at its own trip point over its own
   edge slope; and the supply-induced jitter as each path's delay sensitivity times a stated 2 mV
   rms of random core-rail noise (the deterministic bounce is in the budget already).
2. Logic on the model. The Verilator harness trains the logic on that file and prints its codes
   and `training_us`; a training that ends in train_fail fails the bench. FFE_P is the setting of
   the highest eye in a first link budget on the model's own step response, for the units that ZQ
   enables. The `train` bench then runs the statistical link budget (`model/link_budget.py`). It
   prints every measured term and their sums, assumes the larger of each sum and the least values
   of 0.5 ps and 1 mV (`rj_rms_ps`, `noise_rms_mv`), and prints `ber_log10` at those values for each
   of the model's four sampling instants, and the noise and the jitter at which the worst DQ
   reaches 1e-12 (`margin_noise_rms_mv`, `margin_rj_rms_ps`).
3. Transistors on those codes, as the logic outputs them (the harness prints its ports, and no
   bench forms a code of its own). The `train` bench measures the DQ driver at 0.75·VDDQ on the
   codes the logic holds while calibrating, FFE off (`zq_pullup_ohm`, `zq_pulldown_ohm`), and on
   its mission codes with FFE_P at its trained value and every main and post-cursor leg pulling
   the same way (`mission_pullup_ohm`, `mission_pulldown_ohm`, rows `zq_pullup_mission` and
   `zq_pulldown_mission` of `signoff/lane.toml`). It sends the pre-coded frames once more with every code
   trained, DCDL4 included, for the 1100 duty of each alignment and the quadrature error of each
   UI from the pad's crossings. For seed 1 it takes the strobe's phase against the DQ crossings
   from that run and prints the supply deck's even-odd alternation of the DQ crossings at that
   phase (`dr10_alternation_placed_ps`, DR10). The `lane` bench sets the VREF level halfway between
   the DRAM pad's DC levels under long runs of ones and of zeros from the trained driver, and VREF
   reaches the slicers through the DRAM's VREF tap (`spice/dram_vref.sp`, 2 kohm and 2 pF). It runs
   the whole transistor lane with 280 bits of PRBS7 and all seven aggressors switching, and prints
   errors, bits, the eye at the DRAM pad, the offset of each of the four sampling instants from its
   own UI's eye centre (`sample_offset_ps_*`), the energy per bit and, beside it, the strobe pair's
   own (`strobe_energy_pj_per_bit`). The model is run on the same codes and writes its DRAM pad, and
   both eyes are taken at their own centres on the same PRBS7 bits by the same functions
   (`model_eye_error_pct`), with both eye-height profiles over +-10 ps printed. The eye that the
   aggressors cost is measured outside CI by `make dr4-lane`: the same lane at ss_105c, run twice
   over 20 words with the aggressors switching and quiet.

The core's supply and ground reach the die through their own package path (`channel/core_package.sp`,
four VDD and four VSS balls), and the core's VSS balls join the byte's six on the die's one VSS
grid. Every core block's rail is a zero-volt ammeter off the die's core supply, and the byte's other
seven DQ draw the victim's core current through the same balls (linear F sources). The lane prints
the peak-to-peak of the die's VDDQ, VSS, core supply and core ground against the board's ground
(`rail_pp_mv_*`), the spread of equal edges' crossing times at both pads of DQ and the strobe
(for the strobe, which is periodic on its own line, that spread is the rails' alone; for DQ it
also holds crosstalk and long ISI, so it is an upper bound), and the energy per bit of each block
with the strobe pair's share (`bench/rails.py`). The DRAM's rails stay ideal on its own die.

The supply decks (`bench/supply.py`, DR4 in `make review` and DR10 in `make dr10`) take their codes
the same way: each runs its own block decks at its corner and seed 1 and trains the logic on that
model, because benches share no results. Their predrivers are fed from ideal bit sources, so ZQ,
FFE and DCC reach them and the delay-line codes do not. DR4 judges the eye at the DRAM pad with
the nine drivers on the byte's package rails against ideal rails (`dr4_closure_mv`), and prints the
controller pad's eye against the die's VSS beside it (`dr4_closure_near_mv`). The FFE deck
(`bench/ffe.sp`) is a block bench of the DQ driver alone and keeps its own operating-point search
of the ZQ code for 48 ohm at 0.75·VDDQ, because the de-emphasis rows judge the driver over its FFE
codes and not a trained lane. For each ZQ code and FFE_P it drives the driver's pins with the codes
that the logic outputs for them, from a table that `make` writes by running `rtl/driver_codes.sv` in
Icarus (`build/rtl/driver_codes.inc`).

The scripts set ngspice's seed themselves, whatever seed signoff's header carries, so that the
mismatch draws stay fixed: the `train` bench loops over mismatch seeds 1, 10 and 14 (the ZQ
replica's deck draws seed + 1000), and the `lane` bench and `make params` use seed 1. Seed 10
gives the monitor's comparator an offset beyond 2 sigma and seed 14 a DRAM slicer one
(`make seed-scan`, `doc/seeds.rst`).

The `train` bench also prints, for each seed, the comparator and DRAM slicer offsets of its model,
the rise-fall skew of each boundary at mid codes (DR11), and how far the model's DCDL table misses
each boundary's move between the mid codes and the trained codes (`model_boundary_error_ps_b0..3`),
which is the model's error in the quadrature it trains. It prints the model's average of each
check frame against the transistors' at the same codes, both read through the monitor's measured
transfer, in LSB (`dr13_frame_error_lsb_*`, DR13).

A pattern run sends two frames of zeros, then the patterns that end in 00, then 11111111 twice and
the patterns that end in 11, then the rest grouped by their last two bits, each sent twice unless
the frame before ends as it does; the check run sends 10 frames. The parameter step's pattern
runs take a 1.5 ps step limit, the check run 1 ps and the PRBS runs 2 ps (the accuracy of each is
given beside its constant, in `bench/patterns.py` for the pattern and check runs and in `bench/lane.py`
for the PRBS run).
The bench's four clock phases are smooth (a tanh of a cosine with the stated duty, skew and 12 ps
edge), because a pulse source's corners are breakpoints that cut ngspice's step four times a UI. Every ngspice run prints its CPU time and, for a transient,
its Newton iterations, which do not depend on the machine's load, as a note in the bench's log.

## Listed misses

Tests that fail stay in the suite as strict expected failures:

| test | fault it shows |
|---|---|
| `tests/test_dr1_post.py::test_trigger_delays_past_the_longest_ui` | `trigger_delays` times an edge from the wrong clock rise when the 4:1 delay exceeds the longest clock gap |
| `tests/test_dr1_post.py::test_window_change_past_last_free_is_not_dropped` | `window` drops a change that no clock rise closes instead of failing |
| `tests/test_dr1_post.py::test_main_change_position_across_ck0` | the 8:4 change position is a plain median that folds changes around a CK0 rise |
