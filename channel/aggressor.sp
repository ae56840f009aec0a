* Conductances are products of ctl and the leg voltage, so a ramp on ctl gives the pad edge
* of a driver whose legs turn on and off in step with each other.
* B sources, not POLY: ngspice builds POLY sources from XSPICE code models, which cuts the
* transient tolerance trtol to 1 for the whole deck and costs about a third more time steps.
.subckt aggressor ctl pad vddq_rail vssq_rail
bup vddq_rail pad i = v(ctl)*v(vddq_rail, pad)/48
bdown pad vssq_rail i = (1 - v(ctl))*v(pad, vssq_rail)/48
.ends
