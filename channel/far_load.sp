.subckt far_load near ref vddq_board
xcontroller near ref pad_ctrl
tline near ref far ref z0=50 td=168p rel=10   $ delay of dq_channel at 8 GHz
xdram far ref pad_dram
rterm far vddq_board 50                        $ DRAM ODT, calibrated on its own die
.ends
