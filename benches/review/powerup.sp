leira-pump power-up with one supply 10 us ahead of the other: current into each supply
* Run by python3 -m leirapump.review powerup, which sets vci_delay and vcore_delay for each order.
.param resume=0 t_en=0.1u t_step=1 v_step=0 i_ddvdh=0 i_vcl=0
.include $ROOT/benches/converter.inc
.param t_vci={vci_delay} t_vcore={vcore_delay}
.include $ROOT/benches/stress_save.inc
.model cal_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]
.save v(vci_src) v(vcore_src) v(vref_src) i(vvci) i(vvcore) i(vvref)
.options num_threads=1 klu

.control
* 5 us after the later supply is up
tran 2n 16u 0 20n uic
write powerup.raw
.endc
.end
