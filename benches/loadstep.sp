leira-pump VCL load step from its stored operating point: 5 to 50 uA and back with 100 ns edges
* Run by python3 -m leirapump.loadstep, which places op.ic and resume.vvp beside this deck.
.param resume=1 t_en=1u t_step=1 v_step=0 i_ddvdh=100u i_vcl=5u
.param t_up=2u t_down=14u i_step=45u
.include $ROOT/benches/converter.inc
.include op.ic
.model cal_logic_rtl d_cosim simulation="ivlng" sim_args=["./resume.vvp"]

* LOAD STEP
istep 0 vcl_load pwl(0 0 {t_up} 0 {t_up+100n} {i_step} {t_down} {i_step} {t_down+100n} 0)

.save v(ddvdh) v(vcl) v(en) i(vmvcl)
.options num_threads=1 klu

.control
tran 2n 24u 0 20n uic
write loadstep.raw
.endc
.end
