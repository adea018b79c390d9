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
xdecap1  vss    vdd_drv                     cap_cmim  w=75u l=75u
xdecap2  vss    vdd_drv                     cap_cmim  w=75u l=75u
xdecap3  vss    vdd_drv                     cap_cmim  w=75u l=75u
xdecap4  vss    vdd_drv                     cap_cmim  w=75u l=75u
xdecap5  vss    vdd_drv                     cap_cmim  w=75u l=75u
xdecap6  vss    vdd_drv                     cap_cmim  w=75u l=75u
xdecap7  vss    vdd_drv                     cap_cmim  w=75u l=75u
xdecap8  vss    vdd_drv                     cap_cmim  w=75u l=75u
xdecap9  vss    vdd_drv                     cap_cmim  w=75u l=75u
xdecap10 vss    vdd_drv                     cap_cmim  w=75u l=75u
xdecap11 vss    vdd_drv                     cap_cmim  w=75u l=75u

.ends pa_core
