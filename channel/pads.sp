* CONTROLLER PAD
.subckt pad_ctrl pad ref
cpad pad ref {120f*cscale}   $ bump, pad metal and driver wiring
cesd pad ref {80f*cscale}    $ ESD diodes to both rails, lumped to ref
.ends

* DRAM PAD
.subckt pad_dram pad ref
cpad pad ref {250f*cscale}   $ bump, pad, ESD and receiver input
.ends
