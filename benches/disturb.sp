nabias disturb: supply dip, brown-out and a supply step on the running cell
X1 vdd 0 iout nabias
* First cell: up to {vdd} in 1 ms; a 300 mV dip of 1 us at 7 ms; a brown-out to 0.5 V from 13 ms with a
* 10 us return at 18.01 ms. Second cell: up to 2.97 V, then a 1 us step to 3.63 V at 7 ms.
VDD vdd 0 DC {vdd} PWL(0 0 1m {vdd} 7m {vdd} 7.0001m {vdd-0.3} 7.0011m {vdd-0.3} 7.0012m {vdd}
+ 13m {vdd} 13.01m 0.5 18m 0.5 18.01m {vdd})
VSTEP vdd2 0 DC {high} PWL(0 0 1m {low} 7m {low} 7.001m {high})
.param low=2.97 high=3.63
VSENSE iout load DC 0
XLOAD load load 0 0 sg13_hv_nmos w=3u l=6u ng=1 m=1
X2 vdd2 0 iout2 nabias
VSENSE2 iout2 load2 DC 0
XLOAD2 load2 load2 0 0 sg13_hv_nmos w=3u l=6u ng=1 m=1
* Starting guess at 27 C, so that the stacks converge without stepping; the PMOS gate lines track the supply.
.nodeset v(x1.pg)={vdd-0.53} v(x1.pc)={vdd-1.29} v(x1.nc)=0.96 v(x1.x)=0.42 v(x1.g)=0.89 v(x1.s)=0.018
+ v(x1.su)=0 v(x1.rel)=0 v(x1.arm)=0 v(x1.xnc.y)=0.42 v(x1.xpm.a6)={vdd-0.53} v(x1.xpm.a10)={vdd-0.53} v(x1.xpm.a12)={vdd-0.53}
+ v(x2.pg)={high-0.53} v(x2.pc)={high-1.29} v(x2.nc)=0.96 v(x2.x)=0.42 v(x2.g)=0.89 v(x2.s)=0.018
+ v(x2.su)=0 v(x2.rel)=0 v(x2.arm)=0 v(x2.xnc.y)=0.42 v(x2.xpm.a6)={high-0.53} v(x2.xpm.a10)={high-0.53} v(x2.xpm.a12)={high-0.53}
.options method=gear
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Extraction renumbers the transistors, so each run lists their probes from its own netlist.
shell OPENBLAS_NUM_THREADS=1 python3 $ROOT/inulay/bias/measure.py probes ids x1 x2
source probes.cir
let target = $temp
let step = 1
if target < 27
  let step = -1
end
save i(vsense) i(vdd) i(vsense2) i(vstep) $probes
dc temp 27 $&target $&step
wrdata disturb_op.txt i(vsense) i(vdd) i(vsense2) i(vstep) $probes
* the second cell before its step
alterparam high = 2.97
reset
save i(vsense2) i(vstep) $probes
dc temp 27 $&target $&step
wrdata disturb_low.txt i(vsense2) i(vstep) $probes

* reset drops the list of saved vectors, so each transient names its own after the reset.
alterparam high = 3.63
reset
save i(vsense) i(vsense2)
tran 10u 24m 0 20u
wrdata disturb.txt i(vsense) i(vsense2)
.endc
.end
