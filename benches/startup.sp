leira-pump start-up: every node at 0 V, both loads from t = 0, enable at 2 us
.param resume=0 t_en=2u t_step=1 v_step=0 i_ddvdh=100u i_vcl=50u
.include $ROOT/benches/converter.inc
.include $ROOT/benches/stress_save.inc
.model cal_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]
.save v(ddvdh) v(vcl) v(en) v(vci) v(vci_src) i(vvci) v(ready)
.options num_threads=1 klu

.control
* 46 us after enable, so that the final value is read after the 40 us limit
tran 2n 48u 0 20n uic
write startup.raw
.endc
.end
