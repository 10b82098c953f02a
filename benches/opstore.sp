leira-pump operating point: start-up and calibration at one supply and load, node voltages stored at the end
* The run ends on a rising clock edge (320 clock periods), where the stored benches start.
.param resume=0 t_en=2u t_step=1 v_step=0 i_ddvdh=100u i_vcl={ivcl}
.include $ROOT/benches/converter.inc
.model cal_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]
.save v(ddvdh) v(vcl) v(en) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
.options num_threads=1 klu

.control
tran 2n 40u 0 20n uic
wrnodev op.ic
meas tran ddvdh_v avg v(ddvdh) from=38u to=40u
meas tran vcl_v avg v(vcl) from=38u to=40u
.endc
.end
