* SEQUENCE
* Defaults for the supply delays (t_vci, t_vcore) and the enable's low window (t_off to t_on).
* A deck that moves one declares it again after including this file, because ngspice keeps the
* last definition.
.param t_vci=0 t_vcore=0 t_off=1 t_on=2

* SUPPLIES
* From zero (resume = 0) VCI and VCORE ramp up in 1 us, each after its delay; from a stored
* operating point (resume = 1) every source starts at its final value. VCI can step by v_step
* with a 1 us edge at t_step.
vvci vci_src 0 pwl(0 {resume*vdd} {t_vci+1n} {resume*vdd} {t_vci+1u} {vdd} {t_step} {vdd} {t_step+1u} {vdd+v_step})
rvci vci_src vci 1
vvcore vcore_src 0 pwl(0 {resume*vcore} {t_vcore+1n} {resume*vcore} {t_vcore+1u} {vcore})
rvcore vcore_src vcore 1
vvref vref_src 0 pwl(0 {resume*1.2} 1u 1.2)
rvref vref_src vref 100

* CLOCK AND ENABLE
* A stored operating point is taken at a whole number of clock periods, where the next rising
* edge starts, so the clock below continues it without a gap.
vclk clk_src 0 pulse(0 {vcore} 0 1n 1n 61.5n 125n)
rclk clk_src clk 100
ven en_src 0 pwl(0 {resume*vcore} {t_en} {resume*vcore} {t_en+2n} {vcore} {t_off} {vcore} {t_off+2n} 0 {t_on} 0 {t_on+2n} {vcore})
ren en_src en 100

* LOADS
vmddvdh ddvdh ddvdh_load 0
iddvdh ddvdh_load 0 {i_ddvdh}
* VCL is loaded by a resistor that draws i_vcl at -2.40 V, because a current source would drive
* the rail positive while the pump is still off
vmvcl vcl_load vcl 0
rvcl 0 vcl_load {2.4/max(i_vcl, 1e-12)}

* CONVERTER
xdut vci vcore vref 0 clk en ddvdh vcl ready leira_pump
.include $ROOT/cells/leira_pump.spice
.include $ROOT/cells/gate_drivers.spice
.include $ROOT/cells/gate_enables.spice
