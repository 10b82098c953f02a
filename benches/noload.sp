leira-pump without load: VCI and VCORE current by block once both rails have settled
.param resume=0 t_en=2u t_step=1 v_step=0 i_ddvdh=0 i_vcl=0
.include $ROOT/benches/converter.inc
.model cal_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]
.save v(ddvdh) v(vcl) v(en) v(vci) v(vci_src) i(vvci) i(vvcore)
.save i(v.xdut.vsense_stage) i(v.xdut.vsense_drivers) i(v.xdut.vsense_amp) i(v.xdut.vsense_control)
.save i(v.xdut.vsense_stage_core) i(v.xdut.vsense_drivers_core) i(v.xdut.vsense_amp_core) i(v.xdut.vsense_control_core)
.save i(v.xdut.vsense_clock) i(v.xdut.vsense_logic)
.save v(xdut.g_s4_1) v(xdut.g_s4_2) v(xdut.g_s6_1) v(xdut.g_s6_2) v(xdut.s4_1) v(xdut.s4_2) v(xdut.s6_1) v(xdut.s6_2)
.options num_threads=1 klu

.control
tran 2n 60u 0 20n uic
write noload.raw
.endc
.end
