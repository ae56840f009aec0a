DRAM strobe receiver stage noise
.param mismatch_sigma=0.01
.param reference={0.75*vddq}
* KLU breaks .noise, so this deck goes back to the default sparse solver.
.options sparse

* SUPPLIES
vsupply vdd 0 {vdd}
vreference vref 0 {reference}

* STROBE RECEIVER
* The DRAM receiver with its slicers as the clocks' loads, data at VREF. The output latch starts
* from the state a rising strobe edge expects, so the operating point does not land on its
* metastable point.
rdqs dqs vref 1meg
xrx vref dqs vref q_rise q_fall vdd 0 dram_rx
.nodeset v(xrx.xstrobe.mid_p)={vdd} v(xrx.xstrobe.mid_n)=0
