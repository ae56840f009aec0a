* An aggressor lane of the byte away from the victim, from the controller pad to the DRAM's ODT. Its
* line is the strobe channel's, which is the DQ line with its neighbours' mutual C taken to ground.
.subckt far_load near ref vddq_board
xcontroller near ref pad_ctrl
xline near far ref strobe_channel
xdram far ref pad_dram
rterm far vddq_board 50                        $ DRAM ODT, calibrated on its own die
.ends
