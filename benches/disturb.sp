nabias disturb: supply dip, brown-out and a supply step on the running cell
X1 vdd 0 iout nabias
* First cell: up to {vdd} in 1 ms; a 300 mV dip of 1 us at 7 ms; a brown-out to 0.5 V from 13 ms with a
* 10 us return at 18.01 ms. Second cell: up to 2.97 V, then a 1 us step to 3.63 V at 7 ms. During a hold
* both supplies start at their DC values and stay there.
VDD vdd 0 DC {vdd} PWL(0 {hold*vdd} 1m {vdd} 7m {vdd} 7.0001m {vdd-0.3} 7.0011m {vdd-0.3} 7.0012m {vdd}
+ 13m {vdd} 13.01m 0.5 18m 0.5 18.01m {vdd})
VSTEP vdd2 0 DC {high} PWL(0 {hold*high} 1m {before} 7m {before} 7.001m {high})
.param low=2.97 high=3.63 before={hold*high+(1-hold)*low}
VSENSE iout load DC 0
XLOAD load load 0 0 sg13_hv_nmos w=3u l=6u ng=1 m=1
X2 vdd2 0 iout2 nabias
VSENSE2 iout2 load2 DC 0
XLOAD2 load2 load2 0 0 sg13_hv_nmos w=3u l=6u ng=1 m=1
* Starting guess at 27 C, so that the stacks converge without stepping; the PMOS gate lines track the supply.
* su gets no guess, since a short of C1 joins it to VDD and takes it away.
.nodeset v(x1.pg)={vdd-0.53} v(x1.pc)={vdd-1.29} v(x1.nc)=0.96 v(x1.x)=0.42 v(x1.g)=0.89 v(x1.s)=0.018
+ v(x1.rel)=0 v(x1.arm)=0 v(x1.xnc.y)=0.42 v(x1.xpm.a6)={vdd-0.53} v(x1.xpm.a10)={vdd-0.53} v(x1.xpm.a12)={vdd-0.53}
+ v(x2.pg)={high-0.53} v(x2.pc)={high-1.29} v(x2.nc)=0.96 v(x2.x)=0.42 v(x2.g)=0.89 v(x2.s)=0.018
+ v(x2.rel)=0 v(x2.arm)=0 v(x2.xnc.y)=0.42 v(x2.xpm.a6)={high-0.53} v(x2.xpm.a10)={high-0.53} v(x2.xpm.a12)={high-0.53}
* Hold of the operating point: measure.py hold sets at_* to the loops' voltages in the last dc point, and
* a transient from there must keep the currents put. The .ic is in the deck only during a hold, since
* ngspice also starts the dc sweeps from it.
.param hold=0 at_x1_pg=0 at_x1_pc=0 at_x1_nc=0 at_x1_x=0 at_x1_g=0 at_x1_s=0
+ at_x2_pg=0 at_x2_pc=0 at_x2_nc=0 at_x2_x=0 at_x2_g=0 at_x2_s=0
.if (hold == 1)
.ic v(x1.pg)={at_x1_pg} v(x1.pc)={at_x1_pc} v(x1.nc)={at_x1_nc} v(x1.x)={at_x1_x}
+ v(x1.g)={at_x1_g} v(x1.s)={at_x1_s}
+ v(x2.pg)={at_x2_pg} v(x2.pc)={at_x2_pc} v(x2.nc)={at_x2_nc} v(x2.x)={at_x2_x}
+ v(x2.g)={at_x2_g} v(x2.s)={at_x2_s}
.endif
.options method=gear
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set loop = ( v(x1.pg) v(x1.pc) v(x1.nc) v(x1.x) v(x1.g) v(x1.s) )
set loop2 = ( v(x2.pg) v(x2.pc) v(x2.nc) v(x2.x) v(x2.g) v(x2.s) )
let target = $temp
let step = 1
if target < 27
  let step = -1
end
save i(vsense) i(vdd) i(vsense2) i(vstep) $loop $loop2
dc temp 27 $&target $&step
wrdata disturb_op.txt i(vsense) i(vdd) i(vsense2) i(vstep) $loop $loop2
shell OPENBLAS_NUM_THREADS=1 python3 $ROOT/inulay/bias/measure.py hold disturb_op.txt
source hold.cir
* the second cell before its step
alterparam high = 2.97
reset
save i(vsense2) i(vstep) $loop2
dc temp 27 $&target $&step
wrdata disturb_low.txt i(vsense2) i(vstep) $loop2
shell OPENBLAS_NUM_THREADS=1 python3 $ROOT/inulay/bias/measure.py hold disturb_low.txt
source hold.cir

* reset drops the list of saved vectors, so each transient names its own after the reset.
alterparam high = 3.63
reset
save i(vsense) i(vsense2)
tran 10u 24m 0 20u
wrdata disturb.txt i(vsense) i(vsense2)
.endc
.end
