Complementary strobe
====================

The strobe is sent as a pair, DQS_t and DQS_c. A pad driven low sinks about VDDQ/(48 + 50 ohm)
through the byte's VSS balls and a pad driven high draws almost nothing, so a single strobe drew a
square wave of current at the UI rate, and the package turned it into a bounce that moved the DQ
pad's crossings with opposite sign on even and odd boundaries (DR10). With the pair one pad is low
in every UI, so the strobe's current through the balls stays level.

- The 1010 generator (the ``strobe_mux`` cell) is the DQ's 4:1 mux, device for device, with
  every data input high. Windows 0 and 2 drive DQS_t through mux41's output stage and windows 1 and 3 drive
  DQS_c through a second stage of the same sizes. One clock edge ends a window and starts the
  next, so both outputs switch on the same edge whatever the quadrature error.
- The clock pins see the devices of one mux41, so the DQ's clocks are unchanged. With ideal
  rails and no mismatch the DQ pad crossings moved by less than 0.01 ps and DQS_t's falling
  edge by 0.2 ps.
- Each output has its own DCDL4 on the trained code, its own predriver on the DQ's DCC code
  and its own leg array on the strobe's ZQ codes (``strobe_driver``, also used by the supply
  deck).
- DQS_c runs on its own strobe line and ends at the DRAM in a pad and 50 ohm to VDDQ. The DRAM's
  strobe receiver reads DQS_t alone.

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
   * - strobe_tx
     - ck0..ck270, s4c0..6, dcc0..3, spu0..5, spd0..5, dqs_pad, vdd_ser, vdd_clk, vdd_dqs,
       vddq, vssq, vss, dqs_c_pad
   * - strobe_mux
     - ck0, ck90, ck180, ck270, y (high in UIs 0 and 2), y_c, vdd, vss
   * - strobe_driver
     - in, in_c, dcc0..3, spu0..5, spd0..5, pad, pad_c, vdd, vddq, vssq, vss

The supply deck (``make dr10``) measures the even-odd alternation of the DQ pad's crossings against
a run with both strobe pads parked high (schematic, seed 1, hand runs of ``bench/supply.py`` on the
change):

.. list-table::
   :header-rows: 1

   * - Corner
     - 29.5 ps after the DQ crossing, before / after (ps)
     - Worst of eight phases, before / after (ps)
     - DQS_t duty at the DRAM pad after (%)
   * - tt_25c
     - 0.416 / 0.011
     - 2.084 / 0.198
     - 49.2
   * - ss_105c
     - 0.676 / 0.073
     - 1.810 / 0.206
     - 49.3
   * - ff_0c
     - 0.364 / 0.003
     - 1.659 / 0.177
     - 48.5

These runs took ZQ from an operating-point search, with FFE off and DCC at 8. The deck now trains
the logic on its own model of the corner and seed 1 and runs on those codes (ZQ_PU and ZQ_PD 40,
FFE_P 9 and DCC 6 at tt_25c). On them the eight phases at tt_25c give at most 0.153 ps and at least
0.014 ps, 32.3 ps after the DQ crossing (schematic, the dr10 bench at tt_25c alone on commit
93af86a, 10.6 CPU min with the model's block decks). The other corners were not rerun on the
model's codes.

What is left follows the pair's mean skew, about 0.05 ps per ps 29.5 ps after the DQ crossing and
0.18 ps per ps at the worst phase at ss_105c (0.35 to 0.37 ps per ps at tt_25c, 0.024 ps per ps at
the phase where training places the strobe, about 120 ps after an even crossing at tt_25c). The supply deck gives both predrivers ideal edges, and its
pads still differ by 0.6 to 0.9 ps on average from the drivers' own mismatch. In the lane's
pattern run at tt_25c the mux and the two delay lines left a mean skew of 0.7 ps. The train bench
prints the alternation at the phase where training placed the strobe (``dr10_alternation_placed_ps``).
The pair costs a second DCDL4, predriver and leg array, a ball and a line: 0.33 mW more on vdd_clk
and vdd_ser (about 0.02 pJ/bit, in the energy row) and 0.46 mW on vdd_dqs, and DQS_c's termination
sinks about 7.1 mA half the time (2.5 mW at tt_25c), as DQS_t's does.

The supply deck gives DQS_c ideal edges, so these figures leave out the pair's own skew from the
two DCDL4 copies, about 1.4 ps sigma at code 64 (fourth design review, SR1 and SR2). At the placed
phase 3 sigma stays near 0.14 ps; at the worst phase of the UI a 1-sigma seed misses 0.25 ps.
The DRAM model's strobe receiver reads DQS_t alone.
