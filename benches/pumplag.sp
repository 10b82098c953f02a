leira-pump phase lag of the pump from VB to VCL, from its stored full-load operating point
* Run by python3 -m leirapump.pumplag, which places op.ic, resume.vvp and the stored demand
* (out_op) beside this deck and runs it twice, with the step and without, because with the
* demand held VCL drifts from its stored level and only the difference of the runs is the step's.
.param resume=1 t_en=1u t_step=1 v_step=0 i_ddvdh=100u i_vcl=50u
.param t_demand=2u demand_step=20m
.include $ROOT/benches/converter.inc
.include op.ic

* LOOP BREAK
* The amplifier's output is held at its stored level and then stepped, so VB moves only by the
* step and VCL answers through the pump alone. The tap no longer reaches the demand.
vdemand xdut.out 0 pwl(0 {out_op} {t_demand} {out_op} {t_demand+20n} {out_op+demand_step})
.model cal_logic_rtl d_cosim simulation="ivlng" sim_args=["./resume.vvp"]

.save v(ddvdh) v(vcl) v(xdut.vb) v(xdut.out) v(vci)
.options num_threads=1 klu

.control
tran 2n 14u 0 20n uic
write pumplag.raw
.endc
.end
