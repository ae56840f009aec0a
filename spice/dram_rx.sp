.subckt dram_rx dq dqs vref q_rise q_fall vdd vss
* The strobe receiver's output inverters drive one slicer clock each, so the two clocks see equal loads.
xstrobe dqs vref clock_rise clock_fall vdd vss strobe_rx
xrise dq vref clock_rise q_rise q_rise_b vdd vss slicer
xfall dq vref clock_fall q_fall q_fall_b vdd vss slicer
.ends
