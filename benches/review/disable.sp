leira-pump disable and re-enable at no load from its stored operating point
* Run by python3 -m leirapump.review disable, which places op.ic and resume.vvp beside this deck.
.param resume=1 t_en=1u t_step=1 v_step=0 i_ddvdh=0 i_vcl=0
.include $ROOT/benches/converter.inc
.param t_off=3u t_on=8u
.include op.ic
.include $ROOT/benches/stress_save.inc
.save v(vci)
.model cal_logic_rtl d_cosim simulation="ivlng" sim_args=["./resume.vvp"]
.options num_threads=1 klu

.control
* 28 us after the enable returns, for the whole calibration and the rails' recovery
tran 2n 36u 0 20n uic
write disable.raw
.endc
.end
