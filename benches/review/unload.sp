leira-pump with the VCL load removed from its stored full-load operating point
* Run by python3 -m leirapump.review unload, which places op.ic and resume.vvp beside this deck.
.param resume=1 t_en=1u t_step=1 v_step=0 i_ddvdh=100u i_vcl=0
.include $ROOT/benches/converter.inc
.include op.ic
.include $ROOT/benches/stress_save.inc
.model cal_logic_rtl d_cosim simulation="ivlng" sim_args=["./resume.vvp"]
.options num_threads=1 klu

.control
tran 2n 20u 0 20n uic
write unload.raw
.endc
.end
