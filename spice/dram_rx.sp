.subckt dram_rx dq dqs vref q_rise q_fall vdd vss
* The strobe receiver's output inverters drive one slicer clock each, so the two clocks see equal loads.
xstrobe dqs vref clock_rise clock_fall vdd vss strobe_rx
xrise dq vref clock_rise q_rise q_rise_b vdd vss slicer
xfall dq vref clock_fall q_fall q_fall_b vdd vss slicer
* CAPTURE
* The flip-flops that take each slicer's decision, on the other strobe edge, as the DRAM's first
* capture stage: the load that q_rise and q_fall and the two clocks see in the memory.
xcapture_rise q_rise clock_fall captured_rise vdd vss dff
xcapture_fall q_fall clock_rise captured_fall vdd vss dff
.ends
