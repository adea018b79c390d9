* ------------------------------------------------------------------
*  pa_core.spice   final driver, cascode switch and its bias
* ------------------------------------------------------------------

.subckt pa_core in drain vdd_drv vdd25 vss

* final driver into the switch gate
xdriver  in     gate   vdd_drv  vss         pa_driver_final

* cascode switch, mid node brought out for the stress probes
xswitch  gate   cas    drain    vss   mid   pa_switch

* cascode gate divider and decoupling
xbias    vdd25  cas    vss                  pa_cascode_bias

.ends pa_core
