* A loss section behind two lossless delay lines in series
.subckt delayed_line near far ref
tfirst near ref delay ref z0=50 td=84p
tsecond delay ref lossy ref z0=50 td=84p
xloss lossy far ref loss_section
.ends

.subckt loss_section line_in line_out ref
rskin line_in line_out 4.6
rdiel line_out line_loss 86.8
cdiel line_loss ref 54.7f
.ends
