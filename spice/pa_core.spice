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

* vdd_drv decoupling beside the final driver, so that its edge current
* closes in the core
xdecap1  vdd_drv  vss  cap_cmim  w=75u  l=75u
xdecap2  vdd_drv  vss  cap_cmim  w=75u  l=75u
xdecap3  vdd_drv  vss  cap_cmim  w=75u  l=75u
xdecap4  vdd_drv  vss  cap_cmim  w=75u  l=75u
xdecap5  vdd_drv  vss  cap_cmim  w=75u  l=75u
xdecap6  vdd_drv  vss  cap_cmim  w=75u  l=75u
xdecap7  vdd_drv  vss  cap_cmim  w=75u  l=75u
xdecap8  vdd_drv  vss  cap_cmim  w=75u  l=75u
xdecap9  vdd_drv  vss  cap_cmim  w=75u  l=75u
xdecap10 vdd_drv  vss  cap_cmim  w=75u  l=75u
xdecap11 vdd_drv  vss  cap_cmim  w=75u  l=75u
xdecap12 vdd_drv  vss  cap_cmim  w=75u  l=75u
.ends pa_core
