Design failure notes
====================

Each entry is a failure met while building the lane, with its cause and the fix that went in.
Figures are from ``signoff sim`` runs of the schematic netlists unless an entry says otherwise.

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
  balance point. The deck sets ``.options gminsteps=0``.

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

ngspice control language
  ``let`` vectors vanish from view after the next analysis, so searches carry their state in shell
  variables (``set``). Inside ``let``, ``<`` is read as a redirection; ``lt`` and ``le`` are used.
