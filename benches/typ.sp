leira-pump at typical: start-up, calibration, DDVDH at 100 uA and VCL at 50 uA
.param resume=0 t_en=2u t_step=1 v_step=0 i_ddvdh=100u i_vcl=50u
.include $ROOT/benches/converter.inc
.model cal_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]
.options num_threads=1 klu

.control
save v(ddvdh) v(vcl) v(en) v(vci) v(vci_src) i(vvci) i(vmddvdh) i(vmvcl) v(ready)
tran 2n 50u 0 20n uic
write typ.raw
.endc
.end
