leira-pump with DDVDH shorted to ground through 100 ohm for 10 us at full load
* Run by python3 -m leirapump.review short, which places op.ic and resume.vvp beside this deck.
.param resume=1 t_en=1u t_step=1 v_step=0 i_ddvdh=100u i_vcl=50u
.include $ROOT/benches/converter.inc
.include op.ic
.include $ROOT/benches/stress_save.inc
.model cal_logic_rtl d_cosim simulation="ivlng" sim_args=["./resume.vvp"]

* DDVDH FAULT
* The switch is the bench's fault, outside the IP.
vfault fault 0 pwl(0 0 2u 0 2.01u 1 12u 1 12.01u 0)
sfault ddvdh fault_mid fault 0 fault_switch
rfault fault_mid 0 100
.model fault_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12

.save v(fault) v(vci)
.options num_threads=1 klu

.control
tran 2n 30u 0 20n uic
write short.raw
.endc
.end
