.subckt dram_vref level vref vss
* A tap of the DRAM's resistor-string VREF generator, decoupled beside its two slicers. The tap
* impedance and the 2 pF give 4 ns, so a slicer's kickback of a fraction of a fC moves VREF by well
* under 1 mV and has died away long before the strobe's rate could pump it.
rsource level vref {2k*rscale}
cdecouple vref vss {2p*cscale}
.ends
